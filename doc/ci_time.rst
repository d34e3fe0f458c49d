CI run times
============

We keep the CI table from measured times only. Each figure below is from one run of
``.ci/run`` on a fresh clone with an empty HOME and ``CI=true`` on this 8-core machine. The
pip and apt steps found everything installed. The newest column is from commit 0022374 on
2026-12-24, with the centroid check that traces the drawing, the spiral model's DC ladder, the
library call with its example, and 11 cells and six faults in the primitives' sign-off. Nothing
else of ours ran on the machine during that run. The second column is from commit 22999e9 on
2026-12-24, with the LNA's rf, noise, p1db and stability benches, its 40 mismatch samples of op
and rf, and the three half-width faults, in a clone with the shared folder beside it. The next
column is from commit 6987f54 on
2026-12-24, with the LNA's schematic, its benches and its start-up faults, in a clone with no
shared folder beside it, so signoff's lock check had nothing to compare. The third is from
commit dff0bce on 2026-12-24, with the mirrors and the pair. The two older columns are from
commit 2444da9 on 2026-12-24, once with all cores and once pinned to two cores with
``taskset -c 0,1`` on the CI process.

.. list-table::
   :header-rows: 1

   * - step
     - 0022374, 8 cores (s)
     - 22999e9, 8 cores (s)
     - 6987f54, 8 cores (s)
     - dff0bce, 8 cores (s)
     - 2444da9, 8 cores (s)
     - 2444da9, 2 cores (s)
   * - unit tests (1568 at 0022374, 1038 at 22999e9, 845 at 6987f54, 668 at dff0bce and 418 at
       2444da9, and 2 listed misses)
     - 292
     - 76
     - 124
     - 56
     - 43
     - 41
   * - ``signoff run signoff/primitives.toml``, nine cells and four faults at dff0bce and
       6987f54, six cells and three faults at 2444da9
     - 73
     - 31
     - 75
     - 34
     - 26
     - 54
   * - ``signoff run signoff/lna.toml``, the schematic's op, tempco and spiral benches with 40
       mismatch samples and two start-up faults at 6987f54, with rf, noise and p1db at
       22999e9, 40 samples of op and rf and five faults, no schematic before
     - 294
     - 108
     - 77
     - 1
     - 1
     - 0
   * - ``make all`` and ``make check``, with the layouts, the spiral model, the LNA schematic,
       our guard-ring and centroid checks, at 6987f54 our start-up bench, and at 22999e9
       our stability bench as well
     - 752
     - 252
     - 337
     - 116
     - 88
     - 113
   * - whole ``.ci/run``
     - 755
     - 254
     - not timed apart from the make steps
     - 118
     - 89
     - 114

At 0022374 the unit tests took 292 s, with 530 more of them. The new ones include the centroid
check's drawn cases, the spiral model's ngspice runs and the library example's KLayout runs, and
we have not timed them file by file. The LNA's sign-off took 294 s against 108 s at 22999e9 with
the same benches, samples and faults, and its spec step took 232 s of that. The spiral model now has two more elements in each spiral, and we have not
measured how much of the rise they make. The whole run stays well inside the 60 minutes.

At 22999e9 the unit tests took 76 s against 124 s at 6987f54 with 193 more of them, and the
LNA's sign-off 108 s with three more benches, more samples and three more faults. Nothing else
of ours ran on the machine during this run. Our start-up bench took about 8 s and the stability
bench 8 s for the nine points, three at a time.

The p1db bench's short form was set from one measured amplitude. At tt 27 °C on the chosen
schematic, the deck with -40 and -20 dBm took 8 s of ngspice and the deck with its nine powers
36 s, so one amplitude takes about 4 s and the operating point with the reference amplitude
about 4 s (``python3 benches/p1db.py --short tt 27`` with and without ``--powers=-40,-20``,
2026-12-24, with two other ngspice runs on the machine). Nine powers at nine points come to
about 5.4 minutes of ngspice, which signoff spreads over the cores. The long form, 31 powers
in 1 dB steps, took 140 s at ff -40 °C and at ss 125 °C, and is run by hand only.

The short form's settling and step were measured once against a fine run, 200 periods of
settling at T/128, at ff -40 °C and ss 125 °C (2026-12-24). Two periods at T/32 read the
compression at -21, -20 and -19 dBm within 0.011 dB at ff -40 °C and 0.036 dB at ss 125 °C,
under the 0.05 dB that we allow. The two fine runs of four powers took 536 and 502 s of
ngspice. At ss 125 °C, 200 periods at T/32 took 144 s and read 0.006 dB from the short form at
-20 dBm, so the step and not the settling makes most of the gap.

The unit tests grew by 177 at 6987f54, most of them the sizing code's (51, several running ngspice
on the chosen schematic or on a resistor in place of the LNA), the model reader's (58) and the
LNA benches' (66). The sizing table's runs for the design notes used four cores during the
first minutes of this run, while the layouts were drawn and the unit tests ran. The primitives'
sign-off took 75 s against 34 s at dff0bce with no change to the primitives, and we have not
found out why. A second run at commit 545cb14, with the shared folder beside the clone as in
CI, passed signoff's lock check in both configurations. Its make steps took 361 s, the unit
tests 135 s (853 passed), the primitives' sign-off 83 s and the LNA's 79 s.

The three new cells (mirror_n, mirror_p and diffpair) took 10 s of sign-off on their own, in a
scratch copy of the project whose signoff/primitives.toml listed only them, their centroid fault
and their two benches. That is drc, lvs and pex of the three cells, both benches at three
corners and 40 mismatch samples each on the extracted netlists, and the fault. The unit tests
grew by 250, most of them the centroid check's cases (108), the mirror's ratios and refusals
(112) and the bench comparisons (30), which together add about 13 s.

The 8-core sign-off of the primitives took 19 s at commit 9927917, with four cells. Its lvs
now runs the kit's KLayout deck on each spiral, which took 1.5 s for spiral_ls.

The unit tests run one after another, so most of their time is KLayout starting up (about 3 s
for each run that loads SG13_dev) and they gain little from more cores. Each fault of the
primitives rebuilds the one cell that it touches (input_pair, or mirror_n for the centroid fault) in
its own copy of the project before its check runs.

The LNA is not drawn yet, so the plan's 2-core run of the whole block is still to come, and
the table will grow with each block, bench and fault. The sizing search is not part of CI. Its
run of 2026-12-24 (56 points) took about 39 minutes on seven cores.
