Layout primitives
=================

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

Its planted cases on input_pair are patches in tests/faults/: the ring removed, the left side
stopped 2 um short of the bottom side, and the contacts of the left side taken out (a 73 um
stretch). Each must fail, and the clean cell must pass. They run in the unit tests and as
``[[fault]]`` entries of signoff/primitives.toml.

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

The areas and the wiring (input_pair 405.8 fF and 541 resistors, rfnmos_unit 21.0 fF and 42
resistors, with ``parasitics = "rc"``) are from ``signoff run signoff/primitives.toml`` (signoff
1.6c, 2026-12-23). M1 is the plan's starting size and will be resized by the sizing code.
