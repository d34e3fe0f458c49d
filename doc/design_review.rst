Design review findings
======================

The LNA is an inductively degenerated cascode for 880 to 915 MHz in the 3.3 V devices, fed by a
PTAT and CTAT current reference and followed by a degenerated pair that turns its output
differential. Its plan, Zebwire architecture, was reviewed against the specification before any
design work, in Design review of the LNA plan. This table keeps each finding of that review with
its severity, what the plan now does about it, and the test or run that will catch it if it comes
back. DR1 to DR11 come from the review's first table, DR12 to DR16 from its section Second look
at the fixes, and DR17 from its section Found by probe after the review. DR18 and DR19 come from
the issue "Cases from a second review of the plan", which read the plan against the
specification without simulation. DR20 to DR23 come from the review's section Found at the review
of the first primitives, and DR24 to DR28 from its section Review of the changes for DR20 to
DR23. DOC1 comes from an issue on the LNA design notes. The figures are the review's hand and
probe values, kept where a test needs them.

DR10 and DR18 are covered by tests of the spiral model, and DR11 by the tests of the centroid
check and its planted fault. The rows that the LNA's sizing, schematic, bias chain and RF benches
answer name their runs, each of 2026-12-24 on the schematic, before any layout. The last column of
every other row names the issue that will build its test or run.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 28 28

   * - id
     - failing case
     - severity
     - fix (or the reason for none)
     - test or run that covers it
   * - DR1
     - A plain rppd beta-multiplier reference climbs 25 to 49 % from 27 to 125 °C, and 42 to
       73 % at ff with bcs resistors at 125 °C, because rppd's 170 ppm/K is far too small
       against the mobility term. Every branch copies the rise, so the 5.10 mA budget grows to
       6.4 to 8.8 mA against the specification's 6 mA supply row, and the doubled-mirror fault
       is hidden.
     - blocker
     - The reference sums a PTAT loop and a CTAT branch (Vgs across rppd), and the ratio of the
       two rppd values sets the slope. The typical total is 4.90 mA. The worst supply current is
       taken from simulation, never assumed, and must stay at or below 5.8 mA. The replica is
       cascoded to M1's drain voltage.
     - The op bench on the schematic at the nine lock points, in ``signoff run
       signoff/lna.toml`` (signoff 1.6c, 2026-12-24, with the spiral model's DC ladder):
       5.67 mA at worst (ff, 125 °C). The crossings run (``python3 -m zebwire.sizing.crossings``,
       2026-12-24, the same schematic): ff with bcs at 125 °C gives 5.67 mA, and ss
       with bcs gives 6.20 to 6.25 mA, a listed miss in
       signoff/pending (zebwire:crossings). The tempco bench in the same sign-off run: 0.52,
       1.13 and 1.47 % at tt, ss and ff.
   * - DR2
     - At -20 dBm the matched port sees 31.6 mV peak. With 18 dB of gain the output at 1 dB
       compression is 224 mV differential, and 1 pF is 177 Ω, so each side must swing 0.63 mA. A
       pair delivers about 0.93 of its tail at 1 dB, so a 1.3 mA converter compresses near
       -21.4 dBm, and every dB of gain above 18 makes it worse. A sharp Ld tank gives 31 to
       41 dB and drags P1dB to about -34 dBm.
     - blocker
     - The converter tail is sized from the output swing at the greatest gain, at least 2.2 mA
       in the review's fix, and is now chosen by the sizing search of DR12 within the gain
       window of DR13. The sizing code prints the P1dB bound and the greatest gain. The
       centre-tapped inductor3 fallback was dropped again under DR14. The sizing search holds
       the compression at -20 dBm at ff and -40 °C itself, from two coherent transients, in
       place of the 22.5 dB window.
     - The p1db bench in ``signoff run signoff/lna.toml`` (2026-12-24): -19.65 dBm at ff
       and -40 °C and -15.89 dBm at ss and 125 °C, and -19.76 dBm at worst (ss, -40 °C)
       against the -20 dBm row. The sizing table (``python3 -m zebwire.sizing.lna table``,
       2026-12-24) gives a P1dB bound of -20.11 dBm from the chosen tail at the greatest gain,
       24.0 dB at ff and -40 °C, so the bench lies 0.46 dB above the bound. The long form with
       1 dB steps and a run with 200 periods of settling at T/128 agree with the short form
       within 0.04 dB at both corners (the benches' notes, p1db.sp and p1db.py).
   * - DR3
     - With a small Cex, Ls = Rs/ωT comes to about 0.9 nH and M1 carries 6.1 mA peak of RF
       current at -20 dBm, more than its bias, so M1 clips.
     - major
     - Cex has a lower bound that keeps M1's RF current under 0.8 of its bias, and an upper
       bound that keeps ωT_eff/ω0 at 3 or more. DR15 names the corner of each bound.
     - The sizing table's RF-current row (2026-12-24): 1.02 times the bias at ff and -40 °C
       at the chosen point, so the bound is broken, and the p1db bench stands in for it, as
       DR15 allows: 0.85 dB of compression at -20 dBm there and P1dB met at all nine points in
       ``signoff run signoff/lna.toml`` (2026-12-24).
   * - DR4
     - The plan read gain at v(rfin), the chip pin behind Lg. The pin swings 2.3 to 5.8 times
       more than the 50 Ω port, so the gain reads 7 to 15 dB low, and tuning against it would
       raise the real gain and lower P1dB.
     - major
     - The benches call the port node rfport and take gain there.
     - The rf bench prints v(rfin)/v(rfport) at every point, 2.526 at tt 27 °C in ``signoff
       run signoff/lna.toml`` (2026-12-24). tests/test_lna_benches.py runs it at tt 27 °C and
       holds it to (Zin - Zboard)/Zin for every Zin that the printed S11 allows, 2.34 at a
       perfect match, and tests/test_rf_noise_benches.py holds the figure to nodal analysis on
       two stand-ins. The sizing table's hand value at resonance is 1.88, 26 % under, because
       the kit's Cgs is 42 % under 2/3 W L Cox.
   * - DR5
     - The NF budget had no converter term. Once P1dB limits the gain ahead of the pair, the
       converter adds about 0.3 to F-1, and at 125 °C (device noise at 398 K, NF referred to
       290 K) a 1.2 mA tail reaches 3.85 dB against the 3.5 dB NF row.
     - major
     - The sizing code keeps a term-by-term NF budget at ss and 125 °C with the converter in it.
       The bias resistor is at least 20 kΩ.
     - The noise bench at the nine points in ``signoff run signoff/lna.toml`` (2026-12-24),
       which prints each instance's share of F - 1: 3.54, 3.70 and 3.46 dB at tt, ss and ff at
       125 °C, with the converter (pair, degeneration and loads) at 0.32 to 0.37 of F - 1
       there. The nf row is missed at tt and ss at 125 °C and pending as out of reach. The
       bias resistor is 30 kΩ.
   * - DR6
     - A tank whose Q is set by the spiral alone (8 to 10) ripples 0.63 dB over 880 to 915 MHz
       when centred and 1.31 dB when its centre moves by 1 %. Corners move MIM by 10 % and
       junction capacitance by 8 %, and extraction adds more.
     - major
     - An rppd shunt across Ld brings the loaded Q to 4 or less (0.60 dB of ripple at a 3 %
       shift), and Ld is sized on the extracted node.
     - The rf bench at the nine points in ``signoff run signoff/lna.toml`` (2026-12-24):
       ripple 0.80 and 0.57 dB at ss with wcs at -40 and 125 °C, and 0.53 and 0.19 dB at ff
       with bcs, against the 1 dB row. The crossings run (2026-12-24) gives 0.85 dB at worst
       (ff with wcs, -40 °C). The run on the extracted netlist waits for a later issue
       (extraction) and a later issue (LNA layout).
   * - DR7
     - The lvs catch of "Ld one turn short" was doubted, on the reading that the kit's LVS
       compares inductor2 by w, s and d only. The review then records a run of ``signoff run
       --only lvs`` on a spiral test cell, in which signoff used the kit's extraction for
       inductor2 and compared nr_r (two turns drawn against three in the schematic failed, three
       against three passed). The premise was wrong and the lvs catch holds.
     - minor
     - The fault keeps its lvs entry and gains a spec:gain entry, judged through our
       extraction's nr_r as read from the layout.
     - A test that changes nr_r in the layout only and sees the extracted netlist change. It
       needs our extraction, which reads nr_r from the layout, and comes with a later issue
       (extraction), as do the two fault entries (faults). The spiral test cells pass lvs with
       nr_r compared.
   * - DR8
     - At the plan's sizes, M1 at half width moves NF by less than 0.1 dB at every corner and
       fails S11 only at 125 °C. With the replica halved as well, S11 stays at -12 to -15 dB and
       nothing fails.
     - blocker
     - The fault is planted in M1 alone. A spec:ripple entry is added (ripple rises from 0.3 to
       1.6 to 1.9 dB in the probe). The spec:nf entry stays and is listed as a miss if it
       misses. The sizing code prints the half-width figures.
     - Three fault entries (s11, nf, ripple) in signoff/lna.toml, on the schematic until the
       layout exists. In ``signoff run signoff/lna.toml`` (2026-12-24) the s11 entry is caught
       at all nine points (-8.37 to -5.02 dB against the -10 dB row) and the ripple entry too
       (1.06 to 1.37 dB against 1 dB). The nf entry is a listed miss in signoff/pending,
       because the clean schematic already misses the nf row; the sizing table gives 5.16 dB
       at ss and 125 °C with the fault, against 3.70 dB clean. The entries on the laid-out
       block come with a later issue (faults).
   * - DR9
     - Each fault rebuilt the whole tree. At 8 minutes a build on 2 cores the faults alone take
       about 40 minutes, and the 2-core CI run does not end within its 60 minutes.
     - major
     - A fault's build remakes only the default LNA cell. The p1db short form is set from the
       measured time of one amplitude. The CI table holds measured times only.
     - A whole CI run pinned to 2 cores and timed, once the LNA is laid out, by a later issue
       (CI timing on 2 cores). The p1db short form takes nine powers from one measured
       amplitude of about 4 s, and the measured points are in the note CI run times.
   * - DR10
     - One turn of w 4 µm and d 240 µm gives 0.65 nH by modified Wheeler and 0.81 nH by current
       sheet, a 19.5 % gap against the 10 % formula row.
     - minor
     - Sizing keeps to at least two turns or a fill ratio of at least 0.1.
     - tests/test_spiral_model.py: the two formulas give 0.652 and 0.810 nH there, a gap of
       19.5 % that is over the 10 % row, and the spiral bench prints it from a netlist of that
       spiral. Two single turns of w 4 um, d 105 and 106 um, lie just under and just over 10 %.
   * - DR11
     - A centroid tolerance of one grid step lets the planted fault pass, because one of N units
       moved by one slot shifts the centroid by only pitch/N.
     - minor
     - The tolerance is one database unit.
     - tests/test_centroid_check.py: one unit of a 4 by 4 array of two 8-unit devices traded
       with its neighbour moves each device pitch/8 the other way, and the check fails the pair
       at pitch/4 apart (test_unit_swapped_with_its_neighbour_fails). A device 1 database unit
       off passes, 2 or the square root of 2 units off fails, and one unit moved by (3, 4)
       database units in five passes at exactly 1 unit. The fault mirror_n_off_centroid of
       signoff/primitives.toml trades mirror_n's input unit with its neighbour, and the check
       fails it with the two centroids 4100 nm apart (a pitch and a quarter) in ``signoff run
       signoff/primitives.toml`` (2026-12-24). The same fault on the LNA waits for its layout.
   * - DR12
     - At the 4.90 mA split no point meets hot NF and P1dB together. The best NF is 3.57 to
       3.74 dB at ss and 125 °C, with the pair gate swinging 0.84 V at -20 dBm and 5.4 dB of
       compression at ff and -40 °C. A degenerated pair that meets P1dB gives 3.76 to 3.82 dB at
       all three 125 °C points. M1 at 2.9 mA reaches 3.47 to 3.56 dB but compresses by 1.9 to
       3 dB and draws 5.3 to 5.5 mA. F-1 may be 1.239, of which M1 takes 0.7 and Lg 0.11, and
       the tank and converter took 0.73.
     - blocker
     - A bounded search over the design variables chooses the split. It holds supply current,
       P1dB and gain and minimizes the greatest NF over tt, ss and ff at 125 °C. If no point
       meets every row, the search is attempt 1 of an out-of-reach record for nf, with three
       named design changes as the next attempts. The nf fault entry is then a listed miss,
       because a row that the clean design fails cannot catch a fault.
     - Attempt 1, the search's front, ``python3 -m zebwire.sizing.search 40 16 1`` (56
       points, 2026-12-24), in the LNA design notes: no point held supply current,
       compression, gain and S11 together. Attempts 2 and 3, the PTAT shares of M1's and the
       tail's legs and M1's finger width (2026-12-24, LNA design notes, Attempts on the nf
       row): the chosen point holds every other row with 3.70 dB of hot NF. In ``signoff run
       signoff/lna.toml`` (2026-12-24) noise at tt, ss and ff at 125 °C gives 3.54, 3.70 and
       3.46 dB, and p1db at ff and -40 °C gives -19.65 dBm. The nf row and the nf fault entry
       are pending, the row as out of reach.
   * - DR13
     - An undegenerated converter spreads the gain by 4.4 to 5.0 dB from ff at -40 °C to ss at
       125 °C. 21 dB at the top then leaves 16.8 dB at the bottom, and no undegenerated point
       meets the gain and P1dB rows together.
     - major
     - The pair is degenerated by rppd. The greatest gain is at most 22.5 dB and the least at
       least 18.5 dB. The tail is sized at the greatest gain with the extracted output
       capacitance (about 2.4 to 2.6 mA).
     - rf at ff and -40 °C and at ss and 125 °C, and p1db at ff and -40 °C, on the schematic
       in ``signoff run signoff/lna.toml`` (2026-12-24): 23.69 and 18.72 dB of least gain over
       the band, and -19.65 dBm. The greatest gain at ff and -40 °C is 24.0 dB (sizing table),
       over the plan's 22.5 dB, while P1dB still holds there. The extracted run waits for a
       later issue (extraction) and a later issue (LNA layout). The first sizing search
       (2026-12-24) found the gain moving by 4.0 to 7.4 dB from ss at 125 °C to ff at -40 °C
       over its 56 points, and at the chosen point the least gain over the band moves by
       5.0 dB.
   * - DR14
     - The tuned-output fallback makes hot NF worse. Its 1 mA tail narrows the pair's linear
       range, the first stage may give only 18.7 dB, and NF reaches 5.0 to 5.4 dB at ss and
       125 °C.
     - major
     - The fallback was removed from the plan.
     - None is needed, because the circuit is no longer in the design.
   * - DR15
     - With M1 at 2.30 mA no Cex fits every corner. The RF-current bound asks for at least
       1.03 pF at ff and -40 °C, and the ωT bound allows at most 0.60 pF at ss and 125 °C. The
       probe's 0.8 pF broke both.
     - major
     - Both bounds are stated at named corners and M1's current follows from them (about 3.5 mA
       for a window at every corner), or the RF-current bound is replaced by what the p1db bench
       shows.
     - The sizing table's rows for both bounds, and omega_T and the RF-current share at tt
       27 °C, ff -40 °C and ss 125 °C (2026-12-24): at the chosen M1 current of 2.24 mA the
       window is empty again, 1.02 pF needed against 0.55 pF allowed, and Cex is 0.75 pF. The
       p1db bench stands in for the RF-current bound (DR3). The unit tests of the window in
       tests/test_sizing_lna.py fail an empty window and name both bounds.
   * - DR16
     - The plan's s11 row put the 50 Ω port at rfin. The impedance at the pin is 43 - j113 Ω, so
       S11 there reads -2.2 dB against -20 to -31 dB at rfport, and every s11 item would fail.
     - major
     - S11 is taken at rfport, the 50 Ω source port, with the DC block and Lg in the bench.
     - The rf bench at the nine points in ``signoff run signoff/lna.toml`` (2026-12-24):
       S11 at rfport is -16.47 dB at worst (ff, 125 °C). tests/test_rf_noise_benches.py holds
       the port node of the rf, noise and p1db decks to rfport, with Rs ending there and the DC
       block starting there.
   * - DR17
     - Sizing M1 as one multi-finger instance misjudges the block. signoff simulates the
       extracted rfnmosHV finger by finger (ng 1, rfmode 1), and the kit's RF model gives every
       instance its own gate and substrate network. At one point the single instance gave NF
       3.66 dB at ss and 125 °C and the per-finger form 3.07 to 3.21 dB once re-matched. The
       per-finger form has about 20 % more gate capacitance, which moved S11 from -18 to -7.9 dB
       before re-matching.
     - major
     - The sizing search and the schematic write M1 finger by finger, repeating the instance
       without ``m=``, and the single-instance figure is printed as a bound.
     - The sizing table's two NF figures (2026-12-24): 4.64 to 4.69 dB at 125 °C with M1 and
       M2 as one instance each, against 3.46 to 3.70 dB finger by finger, which the noise bench
       confirms in ``signoff run signoff/lna.toml`` (2026-12-24). Noise and rf on the
       extracted netlist come with a later issue (extraction) and a later issue (LNA
       layout).
   * - DR18
     - The spiral model's series resistance has no temperature coefficient. Aluminium rises
       about 0.39 %/K, 38 % from 27 to 125 °C. With a 940 Ω shunt, a loaded Q of 4 and a spiral
       Q of 9, Ld is about 23 nH with 1175 Ω in parallel, which falls to about 850 Ω hot. The
       tank drops from 522 to 446 Ω, about 1.4 dB, so 19.0 dB at ss and 125 °C becomes about
       17.6 dB against the 18 dB gain row while a temperature-blind model reads a pass. At
       -40 °C the gain rises by about 1 dB, which uses up P1dB margin.
     - major
     - The spiral's series R and our extraction's wire R carry the metal's temperature
       coefficient, taken from the kit's data where the kit gives one and from aluminium's value
       otherwise. The sizing search runs with it.
     - The spiral model's series R carries the process specification's TC1RSTM2 (3800 ppm/K)
       and TC1RSTM1 (3700 ppm/K). tests/test_spiral_model.py holds its ratio from -40 to
       125 °C to the hand value, and the inductor2 subcircuit in ngspice at 125 °C to the
       Python model. The sizing search ran with it (2026-12-24), and the wire R comes with a
       later issue (extraction).
   * - DR19
     - The start-up test passes a reference that has only half started. A self-biased CTAT
       branch has a zero-current state of its own. The start-up branch starts the PTAT loop
       while the CTAT branch stays off, and the sum is well above zero but far below its design
       value. A test that fails only a reference stuck at zero passes it, and benches started
       from .op find the fully running state, so every row passes while the silicon starves M1
       and the converter tail.
     - major
     - At every corner and ramp the startup bench requires the PTAT current, the CTAT current
       and their sum each to settle within 5 % of its intended operating-point value. A planted
       fault holds the CTAT branch off and must fail.
     - ``make startup`` at the nine points with the 1 µs and 1 ms ramps: 3.2e-4 % at worst
       (2026-12-24). In this design the CTAT branch is fed from the PTAT loop and has no zero
       state of its own, so the planted case makes it self-biased instead
       (lna_ctat_self_biased): op still finds it running, and the ramps at -40 °C leave it off.
       That fault and the start-up branch removed (lna_startup_removed) both failed the bench in
       ``signoff run signoff/lna.toml`` (2026-12-24).
   * - DR20
     - The centroid check took each unit's device from the record, not from the drawing. A unit
       whose drain via is moved onto the other device's track (mirror_n's M0 and M1 swapped by
       wiring, 3.28 µm of centroid error) passed, and so did every one of 12 such swaps in a
       random draw of 60 faults on mirror_n, mirror_p and diffpair.
     - major
     - The check extracts the cell in klayout.db and traces each unit's gate and both sides
       through contacts, Metal1, Via1, Metal2, Via2 and Metal3 (on to TopMetal2 for the
       passives) to the labelled pins. The record only says which devices to expect, with
       their nets and unit counts.
     - tests/test_centroid_check.py: an output unit with its drain on the input track fails
       (test_output_unit_with_its_drain_on_the_input_track_fails), and so does a pair unit with
       the other side's gate. The planted patch mirror_n_drain_swapped of
       signoff/primitives.toml moves one output unit's drain Via1 of mirror_n onto the input
       track, and the check fails it with two input units drawn against the record's one (our
       run of the patched build, 2026-12-24; signoff's faults item in the CI run). The random
       draw with a new seed was not run again.
   * - DR21
     - The check measured every device against the centre of the bounding box of the channels
       it found, so one unit moved outward moved the reference. One M1 unit of mirror_n moved 3
       dbu (M1's centroid 0.75 dbu off) failed and blamed M0, an end dummy moved 3 dbu failed,
       the lone M0 moved 2 dbu up passed, and two diffpair units moved 0.501 µm in opposite
       directions (centroid kept) failed with "no drawn channel holds it".
     - major
     - Each device's centroid is the mean of its own units' channel centres, the devices are
       judged against each other in pairs, and dummies are matched but not judged.
     - tests/test_centroid_check.py, the four cases drawn (test_one_output_unit_moved_three_units_up_passes,
       test_end_dummy_moved_three_units_passes, test_lone_input_unit_moved_two_units_up_fails,
       test_two_pair_units_moved_apart_with_their_centroid_kept_pass), and the first three again on
       the built mirror_n with its PCell instance moved (test_built_mirror_with_one_unit_moved).
   * - DR22
     - The spiral model gave its series R the skin factor of 897.5 MHz at every frequency, so its
       DC resistance was 1.49 times the drawn DC resistance (spiral_ls 4.96 against 3.34 Ω by
       hand), and the one-sided skin formula at t/δ near 1 probably overstates the band loss
       too. A tank whose loss is overstated is sharper on silicon than in simulation.
     - major
     - The model's series branch is L1, then R1 at the drawn DC value, then Rx beside Lx, which
       adds the band's skin-effect R at 897.5 MHz, and L1 gives back the reactance that the
       section adds there. Every resistor carries the metals' weighted tc1. The global parameter
       spiral_dc = 1 holds R at its DC value at every frequency.
     - tests/test_spiral_model.py: R at 1 kHz within 2 % of the hand value from the drawn track
       lengths (spiral_ls 3.371 against 3.335 Ω), at 897.5 MHz equal to the band value, and
       with spiral_dc = 1 equal to the DC value in the band
       (test_resistance_at_dc_is_the_drawn_value, test_resistance_in_the_band_is_the_skin_effect_value,
       test_dc_setting_holds_the_dc_value_in_the_band), and every resistor of the series branch
       with tc1. The LNA's rf and p1db benches at the DC value: DR27.
   * - DR23
     - The spirals' pending rows said that signoff cannot take them even with our extraction,
       because Magic counts the spiral's own metal as wiring capacitance (53.3 fF in spiral_ls)
       and the model carries it as Cox. That metal does hold that capacitance, and the command
       is right to ask for it.
     - minor
     - Our extraction will write the spiral metal's capacitance into the extracted netlist
       through the substrate network (DR24, DR25), so nothing is counted twice or lost. The
       two pending rows now wait for our extraction and no longer blame the command.
     - signoff's pex and spec items of spiral_ls and spiral_ld passing on our extracted netlist,
       which a later issue (our extraction, first part) builds.
   * - DR24
     - The extracted inductor2 cannot drop Cox while the schematic's keeps it, because one model
       file serves every simulation. Kept, Ld's drain node gets 55 fF twice; removed, the
       schematic simulations lose it; renamed, the netlist may no longer match.
     - major
     - A model parameter, on by default, turns the model's oxide and substrate branches off, and
       our extraction sets it.
     - The port admittance of spiral_ls at 897.5 MHz in both forms, and ``signoff run --only
       lvs,pex`` on spiral_ls, in a later issue (our extraction, first part).
   * - DR25
     - Written straight to the substrate node, the track's capacitance skips Rsub, so each Ld
       port loses a 10.1 kΩ loss branch and the extracted gain reads about 0.3 dB optimistic. The
       kit's deck also cuts the metal under IND out of its nets, so an extraction that takes its
       net shapes from the deck finds no track.
     - major
     - The track is taken from the drawing, split half to each port into nodes of their own that
       reach the substrate through explicit Rsub and Csub.
     - The same admittance test, in a later issue (our extraction, first part).
   * - DR26
     - A current-density check that calls the generator's own sizing passes a wrong LEF entry, a
       missing margin or a wrong current share, because it repeats the generator's arithmetic.
     - major
     - The check shares only the LEF reader, computes the need without margin, takes widths and
       cuts from the drawing and, on the LNA, currents from the op bench.
     - The sizing module against hand values from the LEF and a planted narrowed strap, in a
       later issue (router and current-density check).
   * - DR27
     - At the spiral's DC R the tank is sharpest (the spiral_ld test cell's 20.0 against 28.3 Ω),
       which is where P1dB at ff and -40 °C fails, so gain and ripple alone are no bound there.
     - major
     - Gain, ripple, the greatest gain and P1dB are also run with both spirals at their DC R
       (spiral_dc = 1).
     - ``signoff sim signoff/lna.toml rf p1db --schematic --samples 0`` at the nine points with
       ``--at spiral_dc=0`` and ``--at spiral_dc=1`` (2026-12-24). At the DC value the least gain
       is 19.81 dB (ss 125 °C), the ripple at most 0.93 dB (ss -40 °C), the greatest gain
       24.27 dB (ff -40 °C) and S11 at most -14.59 dB, all within the rows. P1dB misses at
       -40 °C: -20.33 dBm at ss, -20.29 dBm at tt and -20.18 dBm at ff, against -19.72 dBm at
       worst at the band value. The miss is a row of signoff/pending
       (zebwire:lna:p1db-at-dc-r), and the LNA design notes give every figure.
   * - DR28
     - A unit matched on one net only would misread every output unit of a mirror, whose gates
       all reach the input's drain, and a device with no unit was skipped.
     - minor
     - Units are matched on the gate and both sides together, and an unmatched unit or an
       expected device with no unit fails.
     - tests/test_centroid_check.py: a record device that has no drawn unit fails
       (centroid_row_device_without_unit.json), and so does a unit whose drain reaches no
       expected device (test_unit_whose_drain_reaches_no_expected_device_fails) and a unit
       whose source reaches its drain net.
   * - DOC1
     - The notes implied the schematic's fingers equal the extracted ones (pre_layout 1 against
       0) and the stated Lg holds with a pad on rfin.
     - minor
     - Both corrected in the LNA design notes.
     - No test: a document change.

Not covered by the review
-------------------------

The review did not study three things: the loop stability and start-up of the reference at the
corners, the second floorplan (rfin on the south edge), and the run times of DRC, LVS and
transients. DR19 gave the start-up part a failing case and a pass criterion, and the startup
bench and its two planted faults now cover it. The second floorplan is judged when a
later issue (LNA layout) builds both floorplans, and the run times go into the measured CI
table. The reference's loop stability still has no test of its own. The stability bench
(``make stability``, least Edwards-Sinsky μ 1.0149 over the nine points, 2026-12-24) takes the
block's S-parameters and does not open the reference's loop, so it would not show a loop that
rings or oscillates (signoff/pending, zebwire:bench:reference-loop).
