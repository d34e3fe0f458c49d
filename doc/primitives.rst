Layout primitives
=================

Calling the library
-------------------

Every primitive runs inside ``klayout -zz -r`` with KLAYOUT_PATH set as README.md says, draws
into a layout from ``zebwire.pcell.new_layout()``, and returns its new cell with a dict of what
it built. Lengths are floats in um, currents floats in mA, counts integers and nets strings. Only
``zebwire.pcell.place`` takes the kit's length strings such as ``'2u'``, and ``pcell.length``
turns a float in um into one. Every primitive refuses a length that is not a number, a string
such as ``'2u'`` included, with a message that names the parameter and the unit.

.. list-table::
   :header-rows: 1

   * - call
     - units
     - returns
   * - ``pcell.place(layout, name, **params)``
     - params as the PCell declares them, lengths as strings (``'2u'``), counts as integers
     - the PCell variant
   * - ``rfnmos.rfnmos(layout, name, w, l, finger_width, current_ma, nets=None,
       gate_side="bottom", labels=True, tech=None)``
     - w (total), l and finger_width in um, current_ma in mA
     - cell, and record, ports, rings, ring_width
   * - ``guardring.guardring(layout, cell, box, width=None, tech=None, kind="ptap1", net=None)``
     - box (the inner edge) and width in um, the kind's least width if None
     - the ring's outer Box
   * - ``mirror.mirror(layout, name, kind, w, l, ratio, nets, current_ma, rows=None,
       scale=True, tech=None)``
     - w and l of a unit in um, ratio in units, current_ma (all devices) in mA
     - cell, and devices, array, ports, rails
   * - ``diffpair.diffpair(layout, name, w, l, units, nets, current_ma, rows=1, tech=None)``
     - w and l of a unit in um, units of each side, current_ma in mA
     - cell, and devices, array, ports, rails
   * - ``passives.rppd_array(layout, name, w, l, resistors, tie, rows=None, current_ma=0.1,
       exits=None, tech=None)``
     - w and l of a unit in um, current_ma (the most of any resistor) in mA
     - cell, and devices, array, ports, ties
   * - ``passives.cmim_array(layout, name, size, capacitors, tie, rows=None, exits=None,
       tech=None)``
     - size (a unit's side) in um
     - cell, and devices, array, ports
   * - ``spiral.spiral(layout, name, w, s, d, turns, nets=None, tech=None)``
     - w, s and d (inner diameter, flat to flat) in um
     - cell, and record, ports, drawn
   * - ``ringed.ringed(layout, name, inner, built, net="vss", well=None, tech=None)``
     - inner and built as an array primitive returns them, net and well net names
     - top cell, record
   * - ``ringed.write(layout, cell, record, folder)``
     -
     - the paths of NAME.gds and NAME.json

An array of ``mirror``, ``diffpair``, ``rppd_array`` or ``cmim_array`` is finished by one call
of ``zebwire.primitives.ringed.ringed``, which places it at the origin of a new top cell and
draws what verification needs around it:

- A ptap1 ring on net (vss unless given), 1 um clear of the array, with that net's pin on the
  bottom side of its strap. The nmosHV and rppd bodies are the substrate that this ring ties,
  so their body net must be net.
- For a pmosHV array, an ntap1 ring on well inside it, in one NWell with the array's, as
  described under guardring. well must be the pmosHV body net and differ from net.
- The source rails run on Metal1 to the ring whose net is the array's source net. mirror_n's
  rails join its ptap1 ring on vss, mirror_p's join its ntap1 ring on vdd, and the pair's source
  s joins neither. An rppd array's tie bars join its ptap1 ring.
- A pin on the top 1 um of every column that the array returns as a port.
- The record, with the cell's name, its rings from the inside out, the devices and the array.

With net None no ring is drawn, which is refused unless every device is off the substrate (a
cmim array). A pmosHV array without well, well given for an array without pmosHV, and a body
net that is not the ring's are refused with the parameter, its value and the net it must be.
``ringed.write`` prunes every other top cell of the layout and writes the cell and its record as
NAME.gds and NAME.json side by side, the pair that our checks read. The test cells of the arrays
are made by these two calls, and they came out equal to what the earlier code in the test cells
drew (a layout XOR of every layer, the labels and the records of all eleven cells).

PCell placement
---------------

``zebwire.pcell.place`` is the only way a primitive draws an SG13_dev PCell. It takes lengths as
strings (``'2u'``) and counts as integers (at least 1, or 0 for the number of bends b), and it
refuses a PCell or a parameter that SG13_dev does not declare. The inputs below make the kit's
PCells draw a broken device, and ``place`` refuses them before drawing. Some are drawn broken
without a word, and others stop part-way with a Python error that the kit's wrapper only prints
while it keeps the half-drawn cell.

.. list-table::
   :header-rows: 1

   * - input
     - what the kit does
   * - a MOS finger under 0.3 um that is no multiple of 10 nm
     - draws it without contacts, silently
   * - an RF MOS finger under 0.36 um
     - draws it without source and drain contacts, silently
   * - rhigh with an even b of 2 or more and ps of 0.4 um or more
     - draws the bends without SalBlock, silently
   * - rppd with an even b of 2 or more and ps of 0.4 um or more
     - stops with a Python error, leaving no body, one contact and no labels
   * - rppd with b of 2 or more and ps between 0.36 and 0.67 um
     - stops with a Python error before its pSD fill, leaving one label fewer
   * - rppd with b of 2 or more in more than one segment
     - draws each segment shorter than the one before (three segments at l 5 um come out
       5.94, 5.47 and 5.00 um long), with no error
   * - resistor segments no farther apart than their own width (rppd first widens w to 0.5 um)
     - merges the segments' poly into one piece, silently or with only a "Length < 0.5" or
       "Width < 0.5" printout
   * - inductor2 with d under the PCell's own minimum for its w, s and nr_r
     - draws that minimum instead, silently
   * - inductor2 with w, s or d off the grid that the PCell snaps them to (10, 5 and 10 nm)
     - draws the snapped value, silently
   * - inductor2 with w under its declared Wmin of 2 um, or s under its Smin of 2.1 um
     - draws it, and w fails TM2.a (s at 2 um fails TM2.b at the crossings)
   * - inductor2 of one or two turns with s an odd multiple of 5 nm
     - puts the pins and the TopVia2 cuts off the 5 nm grid, silently
   * - inductor2 of two turns or more whose TopVia2 arrays leave under 0.04 um of w spare
       (w from 3.86 to 3.89 um, 5.83 to 5.85 um, 7.78 to 7.81 um and so on)
     - places one array of each pair 10 nm off the track's centre, which fails TV2.c and TV2.d

The least d is taken from the kit's own ``inductor_minD`` and compared after the PCell's own
snapping, as the PCell compares it. The TopVia2 limit was found by drawing w from 2 to 30 um in
10 nm steps at 1, 2, 3, 4 and 9 turns.

Each limit was found by drawing the PCell in ``klayout -zz`` on both sides of it, and the
outcomes in the table by drawing each refused input with the refusals switched off (a probe in
KLayout 0.30.8 on this kit, 2026-12-23, whose scripts are not kept). ``place``
also catches any Python error that a PCell prints and refuses that cell, so an input not in the
table that stops part-way is refused too. One that draws a broken device silently would show
only in DRC or LVS.

rfnmos
------

``zebwire.primitives.rfnmos.rfnmos`` builds an RF HV NMOS of any total width from rfnmosHV
PCells. The width is cut into fingers of the requested width and the fingers are spread as
evenly as they go over the fewest instances that keep each one within the kit's 40-finger
limit. The instances are abutted on their thick-oxide boxes, and their own tie rings are bridged
on Metal1.

The PCell leaves every source and drain stripe on its own Metal2 bar, so the straps are what
make one device out of the fingers:

- The even stripes (sources) get Via2 cuts on their left half and the odd stripes (drains) on
  their right half. A vertical Metal3 bar over each half joins them, the source bar running down
  to a source bus below the row and the drain bar up to a drain bus above it.
- Both gate contact columns of every instance get a Via1 column and a Metal2 strap, which runs
  to a Metal2 gate bus below the source bus, or above the drain bus with ``gate_side="top"``.
- Buses are sized for the whole DC current and each bar for its instance's share, from the
  DCCURRENTDENSITY of the kit's tech LEF. Each stripe is held to the current of its fingers (one
  finger at the ends, two inside) and each stripe's cuts to the same current. A current that a
  strap cannot carry, or a bar that does not fit beside the other on the stripe, is an error that
  names the net.

The PCell's Metal2 stripe is 0.2 um wide and carries 0.4 mA. The stripe at each end of an
instance serves one finger and every inner stripe serves two, so a lone finger (ng 1) can carry
0.4 mA but a finger among others only 0.2 mA, and an 8-finger instance 1.6 mA. One Via2 cut
carries the same 0.4 mA as the stripe, so with this kit the cut count never binds before the
stripe does. The cut check stays because both figures are read from the kit, and a test reaches
it with a lower Via2 rating in a copy of the tech LEF. With 5 um fingers the Metal3 bars on the 4.9 um
stripe can each be 2.15 um wide, which limits one instance to 4.3 mA. The bars are 1 um wide
where the stripe has room, and never narrower than one Via2 cut with its end enclosures
(0.29 um), so fingers under about 1.3 um cannot be strapped this way and are refused. The tests
hold the stripe and bar limits just inside and just past.

The kit's extraction gives one sg13_hv_nmos per finger (ng 1, rfmode 1, pre_layout 0), and
``signoff`` merges the parallel fingers before it compares them with the schematic's single
device. In ``signoff run signoff/primitives.toml`` (signoff 1.6c, 2026-12-23) input_pair
extracted 192 devices that matched its two schematic devices.

guardring
---------

``zebwire.primitives.guardring.guardring`` draws a closed ptap1 ring with its inner edge on a
given box. The bottom and top pieces run the full width and the side pieces abut them, so the
diffusion is one closed ring, and a Metal1 ring over all four pieces is the strap. The PCell
centres its contacts in each piece, so the contacts of abutting pieces stay at least the contact
space apart.

``zebwire.checks.guardring`` judges every cell whose record asks for a ring. It passes when one
merged p+ tap polygon (Activ and pSD outside NWell) has one hole that holds every device channel
(Activ and GatPoly) and touches none of them, the Metal1 over that polygon closes in the same
way, and contacts tie the tap to the strap all along it. The Metal1 is judged only over the tap
ring because the bridges to the PCells' own tie rings split any hole of the merged Metal1. One
hole must hold every channel, so the small rings that the rfnmosHV PCell draws around each
instance never pass for the block's ring.

A tap without contacts is diffusion only, not a substrate tie. The check grows every contact
that lies on the ring and under its Metal1 by one contact pitch (Cnt_a + Cnt_b, 0.34 um) in x
and in y, and fails the ring where anything of it is left uncovered. Along the ring this fails
any stretch without contacts that is longer than two pitches (0.68 um). The bound allows one
lost position of the ptap1 PCell's own row, which lays its contacts one pitch apart, and fails
two lost side by side (0.86 um). The kit's latch-up rules LU.c1 and LU.d1 allow 6 um of tie
beyond a contact, which would let a whole side of a small ring go bare. The failure gives the
number of such stretches, the length of the longest and where it lies. On the PCell's 0.78 um
ring with its two rows of contacts, every point of input_pair's ring lies within 0.14 um of a
contact (a bisection over the growth, run on the input_pair GDS that ``make`` builds at commit
8085ec7, on 2026-12-23).

With ``kind="ntap1"`` the same four-piece ring is drawn of ntap1 PCells on the well's net, at
least 1 um wide so that its nBuLay passes NBL.a, and with ``net`` the strap's bottom side carries
that net's pin. mirror_p puts its pmosHV array in such a ring on vdd, 1.74 um clear of the array
(NBL.b plus NW.e), inside its ptap1 ring on vss, and one NWell covers the array and the ring.

The record's ``rings`` lists the rings that a cell asks for, from the inside out (for example
``["ntap1", "ptap1"]``). For an ntap1 ring the check judges n+ taps (Activ in NWell without pSD,
as the kit's LVS deck derives ntap) around every pmos channel, the strap and the contacts as for
ptap1, and it also fails where any of the ring's n+ Activ lies outside NWell. Each ring must lie
inside the next one of the list. A resistor body (PolyRes) and a MIM plate count as channels that
a ring must hold. The planted case mirror_p_well_ring_gap stops the well ring's left side 2 um
short of its bottom side, and the check fails it.

Its planted cases on input_pair are patches in tests/faults/: the ring removed, the left side
stopped 2 um short of the bottom side, and the contacts of the left side taken out (a 73 um
stretch). Each must fail, and the clean cell must pass. They run in the unit tests and as
``[[fault]]`` entries of signoff/primitives.toml.

mirror and diffpair
-------------------

Both primitives place unit devices of one size (an nmosHV or pmosHV PCell of one finger each) on
a grid of rows, with a dummy at each end of every row, and route them the same way
(``zebwire.primitives.unitarray``):

- Each unit's source stripe runs down on Metal1 to a source rail under its row. For pmosHV the
  rail lies on an ntap1 strip of its own height, so it is also the well tie, and one NWell covers
  the whole array. A pmosHV body that is not the source net is refused.
- Each unit's drain stripe runs down on Metal1 across every drain track of its row, and one
  Via1 joins it to its own net's track. The tracks are Metal2 over the whole row, and each one
  continues to a Metal3 column of its net at the west or east side of the array. The columns
  join the rows.
- Each unit's gate is extended above its Activ and contacted there, and its Metal1 runs up across
  every gate track of the row to a Via1 on its own. Gate tracks end on Metal3 columns too.
- A dummy's gate is contacted below its Activ, and its gate, drain and source are one piece of
  Metal1 down to the rail.
- The rails end on a Metal2 column at each side, outside the Metal3 columns.
- Neighbouring units lie closer than the kit's thick-oxide and pSD spacing, so each row gets one
  ThickGateOx box (and for pmosHV one pSD box) over all its units.

The order of the tracks turns over from one row to the next. The current that the caller gives
is shared among the devices by their units, and each conductor that carries it is either sized
or checked from the DCCURRENTDENSITY of the kit's tech LEF:

.. list-table::
   :header-rows: 1

   * - conductor
     - width
     - current
   * - source rail of each row (Metal1)
     - sized, at least 0.6 um for nmosHV and 1 um for pmosHV, whose ntap1 nBuLay fails NBL.a
       when shorter
     - the whole current
   * - source column at each side (Metal2)
     - sized, at least 0.5 um
     - the whole current
   * - net column (Metal3)
     - sized, at least 0.5 um
     - the whole current
   * - drain track (Metal2)
     - 0.3 um, checked
     - its net's share
   * - Via2 cut from a drain track to its column
     - one cut, checked
     - its net's share
   * - the PCell's source stripe (Metal1)
     - 0.16 um, checked
     - one unit's share

Gate tracks carry no DC current. A current that a checked conductor cannot carry is refused with
the net, the current, the width and what that width carries, and a stripe's refusal adds the
array's current and its number of units. With this kit one Via2 cut (0.4 mA) binds before a
drain track (0.6 mA), and the stripe limits one unit to 0.16 mA.

``zebwire.primitives.mirror.mirror`` takes the units of the input and of each output as a ratio,
such as (1, 4) or (1, 1, 2). The input's drain is also the common gate. The units are placed
point-symmetric about the centre of the grid, so every device's centroid is the grid's centre:
each device takes pairs of slots that face each other through the centre, in reading order, each
pair going to the device furthest behind its share. A device with an odd count takes the centre
slot, so at most one device may have an odd count. When two or more do, the mirror doubles every
count and prints that it did (1:1:2 is placed as 2:2:4 units), or with ``scale=False`` it refuses
the ratio by name. Rows that do not divide the units are refused with the row counts that do.
Without rows given, the mirror takes the count that brings the array closest to square.

``zebwire.primitives.diffpair.diffpair`` places two nmosHV devices in ABBA groups along each
row, turned to BAAB on every other row, so each row is symmetric on its own. A row must hold an
even number of units of each side. Side A's gate and drain leave on the west and side B's on the
east, in the same order, so both drains and both gates run the same length on Metal2 and cross
the same wires. A test measures both from the drawn layout.

The record lists every device with its unit size, its nets and each unit's row, column and
channel centre, and one array entry with the grid, its outline and which devices are dummies.

Centroid check
~~~~~~~~~~~~~~

``zebwire.checks.centroid`` reads a cell's layout and its record and judges every array that the
record lists. It takes from the record only the devices to expect, their nets and their unit
counts, and finds every unit from the drawing. The cell is extracted flat in klayout.db, from
diffusion (Activ less GatPoly, so that a channel's two sides stay two nets) and poly through the
contacts, vias and metals up to TopMetal2, MIM and Vmim, with the labels of each metal's pin and
text purposes. Each channel (Activ and GatPoly), resistor body (PolyRes) or MIM plate inside the
array's box is a unit, and it is traced to the labels that it reaches:

.. list-table::
   :header-rows: 1

   * - unit
     - traced
     - matched to the device whose nets are
   * - MOS
     - the gate, and each of the two diffusion sides
     - G, and D and S in either order
   * - rppd
     - the net of its body, which conducts between its heads, so that a series chain reads end
       to end
     - A and B
   * - cmim
     - the top plate (through Vmim) and the Metal5 bottom plate
     - PLUS and MINUS

A unit is matched on all its terminals together, because in a mirror every gate reaches the
input's drain. Dummies are matched the same way, on the source or tie net. The cell fails where a
terminal reaches no label or two (a short), where a unit matches no expected device, where an
expected device has no unit or another count of units than the record gives, and where a resistor
head is open or a resistor unit is shorted across its heads (found by a second extraction in which
the bodies do not conduct). Each device's centroid is the mean of its own units' channel centres,
and the cell fails where the centroids of any two judged devices lie more than one database unit
apart. Dummies are not judged. The sums are kept in doubled database units as fractions, so two
devices exactly one unit apart pass. Every run prints each array's worst pair and its distance in
nm. A missing or garbled record or layout, an array with fewer than two devices to judge, two
devices with the same nets, a box that holds no unit, and a kit file that cannot be read mean the
check cannot run, which exits with 2 and is never a pass.

The tolerance is one database unit because one of N units moved by one slot shifts its device's
centroid by only pitch/N. Labels are matched by their text, so two pieces of metal that carry the
same label count as one net, and an open between them is not seen by this check (LVS sees it).

``make check`` runs the check on mirror_n, mirror_p, diffpair, rppd_array and cmim_array. Two
planted faults of signoff/primitives.toml, patches in tests/faults/, must fail it on mirror_n:

- mirror_n_off_centroid trades the input unit with its west neighbour, which moves the input device
  one pitch (3280 nm) and the output device a quarter pitch the other way, so the two centroids lie
  4100 nm apart.
- mirror_n_drain_swapped moves one output unit's drain Via1 onto the input's track, so that unit is
  drawn as a second input unit, and the drawing holds two input units against the record's one.

passives
--------

``zebwire.primitives.passives`` draws arrays of unit resistors and unit capacitors. Both place
their units on a grid with the mirror's point-symmetric pattern, so every resistor or capacitor of
an array has its centroid at the grid's centre, and both refuse a set of unit counts of which more
than one is odd.

``rppd_array`` places one rppd PCell per unit, all of one w and l, in rows with a dummy at each
end of every row. A resistor's units are joined in series, through its units in reading order
(every other row runs east to west), or in parallel. Each head's Metal1 runs out across the
Metal2 tracks above or below its row and joins its own track through two Via1 cuts. A net that
has heads in more than one row, and every terminal, goes on to a Metal3 column at the west or
east side. Tracks that do not overlap share a line. A dummy's heads are joined on Metal1 and run
out on a Metal1 bar to the array's edge, where the test cell joins them to its ring, and every
body's substrate terminal is the same tie net.

``cmim_array`` places one cmim PCell per unit inside a ring of dummy units. Every unit of a
capacitor joins its top plate through TopVia2 to a TopMetal2 track over its row and its bottom
plate through Via4 to a Metal4 track under it. The tracks end on TopMetal1 (top) and Metal3
(bottom) columns at the sides. The plates of each dummy reach 2.1 um past its outer edge, where
TopVia1 cuts short them, and its bottom plate goes to the tie net. Two TopMetal2 tracks and their
space need 6 um of top plate, which the PCell draws from a unit of 6.18 um, and a unit too small
for the capacitors of its rows is refused.

The record lists every unit with its device, row, column, slot and body centre, and the centroid
check judges both arrays. For the check a resistor's body (PolyRes) or a MIM plate stands for the
unit's channel.

Latch-up and wide-metal checks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's DRC deck is weaker than two rules of the SG13G2 layout rules, so ``make check`` runs
our own scripts for them on every cell that we build. Both read their values from the kit's DRC
rule deck and exit with 2 (cannot run) on a missing or garbled layout or record.

- ``zebwire.checks.latchup`` measures LU.b (section 7.2, Latch-up) as written. Every part of
  every N+ Activ area in PWell must lie within 20 um of a substrate tie, which is p+ Activ in
  PWell that holds a contact. The kit's deck flags only an N+ area that no grown tie touches, so
  a 50 um strip with a tie at one end passes there and fails here. The farthest point of each
  area is found exactly by a branch and bound over triangles of the area, and a failure names the
  area, the part of it past the limit, and the farthest point with its distance. The channel
  counts as part of the N+ area.
- ``zebwire.checks.widemetal`` measures M1.e, M1.f, Mn.e and Mn.f on Metal2 to Metal5, and
  TM2.bR outside IND (sections 5.16, 5.17 and 5.25). It fails every pair of facing edges closer
  than the rule's space where the edge of a line wider than the rule's width runs beside the
  other for more than the rule's run, wide beside wide and the two sides of a notch included.
  The kit's deck passes two wide Metal1 lines (1.0 um each, 5 um run) 0.21 um apart, and a notch
  of one polygon, and we fail both.

The cases of both scripts are GDS2 text files in tests/cases/latchup and tests/cases/widemetal,
written by the scripts beside them, with a case just inside and one just past every bound.

spiral
------

``zebwire.primitives.spiral.spiral`` places one inductor2 PCell of track width w, space s, inner
diameter d (flat to flat, the inner edge of the innermost turn) and nr_r turns. Its record holds
those four numbers and the nets of LA, LB and the substrate under the spiral, because the kit's
LVS extracts inductor2 as a device of three terminals and compares all four. The primitive also
measures what the PCell drew: the outer diameter, the track's length on TopMetal2 and TopMetal1
(metal area over w) and the TopVia2 cuts. The PCell's pins sit on TopMetal2 for one turn and on
TopMetal1 for more, at the bottom edge of the IND marker. A test cell labels its ports on the
part of each pin below the marker, because the kit's LVS deck takes the metal inside the marker
for the device's own. That deck also reads labels only from a metal's text purpose, so
``Drawing.pin`` labels every port of every cell on the text purpose as well as the pin purpose.
Adding those labels left the other four cells' lvs and wiring unchanged (signoff run, 2026-12-24).

Besides the PCell's traps in the table above, ``spiral`` refuses a w of two turns or more for
which (w + 0.06)/1.96 is a whole number. The PCell then counts its TopVia2 cuts with Python's
round on a tie, which the model does not follow.

The kit's deck extracts both test cells with s 2.097 um, and d 160.052 um in spiral_ls and
150.208 um in spiral_ld, within the 1 % that ``signoff`` allows. The third terminal is the p-well
outside the PCell's PWell block, which the ptap1 ring taps. The ring is a closed loop 35 um
outside the outer turn, and the current that the spiral induces in it is not modelled.

Spiral model
~~~~~~~~~~~~

The kit has no inductor model for ngspice, so ``python3 -m zebwire.primitives.spiral model``
writes one, the subcircuit inductor2 in models/inductor2.spice. Its ports are la, lb and sub,
like the device that the kit's LVS extracts, and its parameters are the PCell's w, s, d and
nr_r, so a schematic names the kit's device and LVS compares the geometry. ``make`` writes it
into build/models/, and a ``[[rebuilt]]`` entry of signoff/primitives.toml holds the committed
copy equal to it. Every number in it is read from the kit's ITF and process specification when
it is written.

The model is one pi section:

.. list-table::
   :header-rows: 1

   * - element
     - value
   * - L, la to lb
     - the mean of the modified Wheeler and current-sheet formulas with the octagonal rows of
       Table I and Table II of Mohan et al., "Simple Accurate Expressions for Planar Spiral
       Inductances", with d the inner diameter and d + 2 nr_r w + 2 (nr_r - 1) s the outer one
   * - R, in series with L
     - at DC, sheet resistance times track length over w for TopMetal2 and TopMetal1, and the
       TopVia2 arrays in series at 1.1 ohm per cut. At 897.5 MHz, each metal's part times the
       skin-effect factor of Yue and Wong, "Physical Modeling of Spiral Inductors on Silicon",
       section II. A ladder joins the two (below). tc1 is TC1RSTM2 and TC1RSTM1 of section 2.13
       of the process specification, about the T0 of its note A.af, weighted by each part's
       share of the band R
   * - Cs, la to lb
     - nr_r w² over the oxide between TopMetal1 and TopMetal2, for two turns or more (Yue and
       Wong)
   * - Cox, half at each port
     - the track's area over the oxide under TopMetal2 and under TopMetal1, from the ITF's
       dielectric stack
   * - Rsub and Csub, twice Rsub beside half of Csub under each half of Cox
     - the outer octagon as a disk of equal area on a half-space of RSBLK (50 ohm cm, section
       2.13), whose spreading resistance is rho/(4a) and capacitance 4 eps a

The track length follows the PCell's construction. Each turn is a closed octagon. One turn has
its two 31 um leads on TopMetal2 with a gap of s between them. More turns lead out on TopMetal1
under the outer turns, cross over on TopMetal1 at the top, and pass 2 nr_r TopVia2 arrays in
series. The process specification gives no temperature coefficient for TopVia2, so the vias
take TopMetal2's 3800 ppm/K, the larger of the two, which errs towards a lossier tank when hot.

The model quotes two values of R. The DC value is the drawn one. The band value at 897.5 MHz
takes the one-sided skin formula, which is an upper bound near t/δ of 1 (t/δ is 0.98 for
TopMetal2 and 0.63 for TopMetal1 there). The series branch is a small ladder between them:

- L1, then R1 at the DC value, then Rx beside Lx. At DC Lx shorts Rx, so the branch is R1.
- Rx and Lx are chosen in closed form from the two values so that the section's corner is at
  897.5 MHz, where it adds the band's excess R and an equal reactance. L1 is the formulas' L less
  that reactance, so the branch's L at 897.5 MHz is the formulas' L.
- R1, Rx and Lx carry tc1, so the section scales as a whole with temperature, and L1 carries
  the small negative tc1 that takes back the reactance the section gains. The band R then rises
  with tc1 as before, and L at 897.5 MHz is the same at every temperature.
- A spiral whose excess R would take over half of L this way (Q under about 0.7) has its corner
  moved below 897.5 MHz until L1 is half of L.

Over 880 to 915 MHz the branch's R moves by ±0.65 % about the band value, and its L by ±0.17 %
at 27 °C and ±0.25 % at 125 °C. Below the band L rises, to 8.5 % over the formulas' L at DC for
the LNA's Ls and 4.5 % for its Ld. This stands in for the track's internal inductance at low
frequency and overstates it.

The global parameter spiral_dc, 0 in the model file, holds every spiral's R at its DC value at all
frequencies when set to 1, with L at 897.5 MHz unchanged. It sets Lx to the section's band
reactance over omega and Rx to a million times that reactance, so the section is an inductor.
The tank is sharpest with the DC value, so the LNA's gain, ripple, greatest gain and P1dB must
also hold with it. ``signoff sim`` with ``--at spiral_dc=1`` appends ``.param spiral_dc=1.0`` to
the deck, after the model, and the later .param wins, and the LNA's rf and p1db benches print the
setting of their run as spiral_r_dc. A deck that sets spiral_dc itself must do so after the
model's include. NF and S11 are worst at the band value, which is the default.

The two test cells, from ``python3 -m zebwire.primitives.spiral values``:

.. list-table::
   :header-rows: 1

   * - cell
     - L (nH)
     - gap (%)
     - R at DC, 27 °C (ohm)
     - R at 897.5 MHz, 27 °C (ohm)
     - Q at 897.5 MHz
     - Cox (fF)
     - Rsub (ohm)
     - Csub (fF)
   * - spiral_ls
     - 3.118
     - 0.52
     - 3.37
     - 4.96
     - 3.5
     - 55.1
     - 1125
     - 46.8
   * - spiral_ld
     - 23.89
     - 0.51
     - 20.0
     - 28.3
     - 4.8
     - 109.4
     - 890
     - 59.2

The via arrays are 4.95 ohm of spiral_ld's R, because a 5 um track takes only 2 x 2 TopVia2
cuts at each of its 18 arrays. A wider track takes more cuts.

Checks of the model
~~~~~~~~~~~~~~~~~~~

The tests in tests/test_spiral_model.py and tests/test_spiral_greenhouse.py compare each kind of
figure with a second method:

- L by a Greenhouse sum of the segments' self and mutual inductances, at w 8, s 2.1, d 124 um
  and 4 turns (3.776 nH). Both formulas lie above it, modified Wheeler by 5.8 % (3.995 nH) and
  current sheet by 5.6 % (3.986 nH), over the test's 5 % tolerance, so the test is a listed
  miss in signoff/pending. Most of the gap is the 3 um thickness, which the formulas leave
  out; at 0.01 um the gaps are 2.3 and 2.0 %. The square rows of Mohan's tables, or either
  formula doubled or halved, land 21.9 % or more away.
- R of spiral_ls and spiral_ld in ngspice by hand, from the ITF's sheet resistances and the
  drawn track lengths, within 2 % at 1 kHz, at 897.5 MHz and at 897.5 MHz with spiral_dc = 1.
  spiral_ls is 3.33 ohm at DC by hand (3.37 ohm in the model, whose track lengths run a little
  longer than the drawn ones) and 4.96 ohm at 897.5 MHz.
- R at DC and in the band by hand from the model's own track lengths within 0.1 % at 27 °C and
  0.05 % at -40 and 125 °C, which holds the 27 °C at which R is written and the weighting of tc1,
  and the vias' coefficient with either metal's the greater.
- Cox against Magic's extraction of the same metal as plain wiring in ``signoff``'s pex, which
  found 53.26 fF in spiral_ls and 107.6 fF in spiral_ld (signoff 1.6c, 2026-12-24, with a
  device-only netlist named as extracted in a scratch copy of the project). The model gives
  55.1 and 109.4 fF.
- The oxide between TopMetal1 and TopMetal2, 12.97 aF/um² from the ITF, against the process
  specification's CATOPMET2 of 13 aF/um².
- The subcircuit in ngspice against the Python values, element by element and as the series
  branch's impedance at 1 MHz and 897.5 MHz, at 27 and 125 °C, for 1, 2, 3 and 9 turns.

At the PCell's default geometry (w 2 um, s 2.1 um, d 15.48 um, one turn) the model gives 35.20 pH
against the kit's declared lEstim of 33.303 pH, 5.7 % more, and 648.0 mohm at DC against its
rEstim of 577.7 mohm, 12 % more (tests/test_spiral.py, 2026-12-24). The kit does not say how it
estimates either.

The model leaves out some things:

- R takes the ITF's typical sheet resistances at every corner, although the process
  specification spreads RSTM2 from 7.5 to 14.5 mOhm/sq. This is a row of signoff/pending.
- Between DC and the band R follows the ladder's one section rather than the skin formula, and
  the band value takes the metal's temperature coefficient without recomputing the skin depth.
- L leaves out the two 31 um leads, which R counts. At the kit's default geometry the model gives
  35.2 pH, and a filament sum of the drawn centre line with its leads gives 41.6 pH (the
  segment self and mutual terms of tests/greenhouse.py along the open turn and both leads, 32 um
  each to the pin's outer edge, 4.1 um apart). The closed turn alone sums to 26.8 pH.
- The substrate is bulk silicon of RSBLK, without the epitaxial layer and without the
  substrate ring's distance.
- L does not include the mutual inductance to other spirals or to the ring.

Spiral formula bench
~~~~~~~~~~~~~~~~~~~~

benches/spiral_formulas.py reads every inductor2 instance of the netlists it is given and
prints formula_gap_pct, the greatest gap between the two formulas in percent of the larger, as
the figure of the spiral_formulas row. A missing or unreadable netlist, a netlist without an
inductor2 and an instance without all four parameters fail the run, as do a w, s or d that is
not above zero, an nr_r under 1, a number too large for a float and sizes for which the formulas
give no number. On the schematics of spiral_ls and spiral_ld it prints 0.5206 %, and on one turn
of w 4 um and d 240 um it prints 19.54 %, over the 10 % row, as the plan's review foresaw.

``signoff`` runs a bench only on a cell's extracted netlist, and it cannot take one for a lone
spiral: its pex check wants at least half of the wiring capacitance that Magic finds, and Magic
takes the spiral's own metal for wiring, while the kit excludes that metal from extraction and
the model carries it as Cox. The row therefore stays open in signoff/pending with a reason that
starts with "tool:", and the unit test that runs the bench on the two schematics stands in.

Test cells
----------

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - ports
     - area (um²)
   * - rfnmos_unit
     - one rfnmosHV, 8 fingers of 5 um at 0.45 um, straps rated 1 mA
     - g, s, d, vss
     - 115.2
   * - rfnmos_wide
     - one rfnmosHV at the PCell's 40-finger limit, fingers of 10 um, straps rated 4 mA
     - g, s, d, vss
     - 558.1
   * - rfnmos_split
     - 41 fingers of 2 um at 0.5 um over two instances of 21 and 20, gate bus on top, straps
       rated 1 mA
     - g, s, d, vss
     - 261.8
   * - input_pair
     - M1 and M2, each 96 fingers of 5 um at 0.45 um in three instances, straps rated 4 mA,
       M1's drain bus shared with M2's source bus
     - g1 and s1 on the west edge, d2 and g2 on the east edge, vss on the ring
     - 2048.8
   * - spiral_ls
     - an inductor2 of w 8 um, s 2.1 um, d 160 um and 3 turns (Ls) inside a ptap1 ring
     - la and lb below the IND marker, sub on the ring
     - 82990
   * - spiral_ld
     - an inductor2 of w 5 um, s 2.1 um, d 150 um and 9 turns (Ld) inside a ptap1 ring
     - la and lb below the IND marker, sub on the ring
     - 119300
   * - mirror_n
     - a 1:4 mirror of nmosHV units of 4 by 2 um in one row with two dummies, rated 0.25 mA,
       sources joined to the ptap1 ring
     - in (input drain and gate), out and vss on Metal3 columns, vss also on the ring
     - 344.9
   * - mirror_p
     - a 1:1:2 mirror of pmosHV units of 4 by 2 um placed as 2:2:4 units in two rows with four
       dummies, rated 0.4 mA, in an ntap1 ring inside a ptap1 ring
     - in, out1 and out2 on Metal3 columns, vdd on the west source column and the ntap1 ring,
       vss on the ptap1 ring
     - 1015.3
   * - diffpair
     - two nmosHV devices of eight units of 4 by 1 um in two rows (ABBAABBA over BAABBAAB) with
       four dummies, rated 0.4 mA, in a ptap1 ring
     - ga and da on the west, gb and db on the east, s on the west source column, vss on the ring
     - 620.7
   * - rppd_array
     - rppd resistors RA (six units in series) and RB (two in series) of 1 by 5 um units for 3:1,
       interleaved in two rows with four dummies, in a ptap1 ring
     - a1, b1 on the west and a2, b2 on the east, on Metal3 columns, vss on the ring
     - 575.0
   * - cmim_array
     - cmim capacitors CA (two units) and CB (four units) of 10 by 10 um for 1:2, in two rows
       (B A B over B A B) inside a ring of 14 dummies
     - ta, tb on TopMetal1 columns at the west, ba, bb and vss on Metal3 columns at the east
     - 4325.5

The areas and the wiring (input_pair 405.8 fF and 541 resistors, rfnmos_unit 21.0 fF and 42
resistors, with ``parasitics = "rc"``) are from ``signoff run signoff/primitives.toml`` (signoff
1.6c, 2026-12-23), and the spirals' areas from the same command on 2026-12-24. The same command
on 2026-12-24 gave the areas of the mirrors and the pair, and their wiring of 18.57 fF
(mirror_n), 42.96 fF (mirror_p) and 65.48 fF (diffpair). All three pass drc, lvs and pex, and
the guard-ring and centroid checks pass on all three. The same command on 2026-12-24 gave the
areas of mirror_p in its two rings, rppd_array and cmim_array, and all three pass drc, lvs and
pex. On Magic's extracted netlists at tt, benches/passives.sp gives RA 8216.5 ohm and RB 2757.5
ohm (1.1 and 1.8 % over the hand values of 8127.5 and 2709.2 ohm from the drawn squares, the
ratio 0.68 % over 3) and CA 313.8 fF and CB 622.4 fF (3.5 and 2.6 % over 303.2 and 606.4 fF,
the ratio 0.83 % under 2), from ``signoff sim`` with a scratch configuration of the two cells
(signoff 1.6c, 2026-12-24). The extra is the wiring. The hand values follow the kit's models: an
rppd unit is 260 ohm per square over w plus twice 0.006 um, plus 35 ohm um over w at each head,
and a cmim unit is 1.5 fF/um2 of area plus 0.04 fF/um of perimeter. tests/test_passives.py holds
one unit to the model within 0.02 %, the schematics to the hand values within 0.1 %, and the
extracted arrays between the hand value and 5 % over it. Before the row's pSD box was added, the
kit's deck failed mirror_p on pSD.b, because neighbouring units' own pSD lay 0.24 um apart. M1 is the plan's starting size and will be resized by the sizing code.

Mirror and pair benches
-----------------------

benches/mirror.sp feeds mirror_n 25 uA and mirror_p 50 uA (25 uA per input unit), holds every
output drain at its input drain's voltage and prints ratio_error_pct, the worst absolute error of
an output current against its ratio. benches/pair.sp runs diffpair at a 200 uA tail with both
drains at vdd, closes an ideal loop of 1e9 V/A from the drain current difference to the
differential gate voltage, and prints offset_mv. The benches' notes give their operating points
and the tests that hold each figure to a second method (a DC sweep of the pair's input, and the
mirror's output conductance with the drains 0.3 V apart).

Both run as the stretch rows of the primitives' table, 40 mismatch samples at tt on the extracted
cells. In ``signoff run signoff/primitives.toml`` (signoff 1.6c, 2026-12-24):

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - greatest of 40
     - samples over
     - hand sigma
   * - mirror_ratio_mc
     - 1 %
     - 2.897 % (sample 24)
     - 15
     - 1.14 % (mirror_n)
   * - pair_offset_mc
     - 5 mV
     - 4.731 mV (sample 17)
     - 0
     - 1.76 mV

The mirror row is missed and stays in signoff/pending. mirror_n's single input unit sets it:
one unit of 4 by 2 um against four spreads the ratio by 1.14 % by hand from the kit's delvto
and factuo mismatch constants, and every one of 40 samples within 1 % needs a spread near 0.4 %,
about eight times the gate area at the same overdrive. mirror_p's outputs spread by 0.36 % and
0.31 %. The pair meets its row with little room, since a spread of 1.76 mV puts about one set of
40 samples in six over 5 mV.

