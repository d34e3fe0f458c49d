CI run times
============

We keep the CI table from measured times only. Each figure below is from one run of
``.ci/run`` on a fresh clone with an empty HOME and ``CI=true`` on this 8-core machine. The
pip and apt steps found everything installed. The first column is from commit 6987f54 on
2026-12-24, with the LNA's schematic, its benches and its start-up faults, in a clone with no
shared folder beside it, so signoff's lock check had nothing to compare. The second is from
commit dff0bce on 2026-12-24, with the mirrors and the pair. The two older columns are from
commit 2444da9 on 2026-12-24, once with all cores and once pinned to two cores with
``taskset -c 0,1`` on the CI process.

.. list-table::
   :header-rows: 1

   * - step
     - 6987f54, 8 cores (s)
     - dff0bce, 8 cores (s)
     - 2444da9, 8 cores (s)
     - 2444da9, 2 cores (s)
   * - unit tests (845 at 6987f54, 668 at dff0bce and 418 at 2444da9, and 2 listed misses)
     - 124
     - 56
     - 43
     - 41
   * - ``signoff run signoff/primitives.toml``, nine cells and four faults at dff0bce and
       6987f54, six cells and three faults at 2444da9
     - 75
     - 34
     - 26
     - 54
   * - ``signoff run signoff/lna.toml``, the schematic's op, tempco and spiral benches with 40
       mismatch samples and two start-up faults at 6987f54, no schematic before
     - 77
     - 1
     - 1
     - 0
   * - ``make all`` and ``make check``, with the layouts, the spiral model, the LNA schematic,
       our guard-ring and centroid checks and, at 6987f54, our start-up bench
     - 337
     - 116
     - 88
     - 113
   * - whole ``.ci/run``
     - not timed apart from the make steps
     - 118
     - 89
     - 114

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
