CI run times
============

We keep the CI table from measured times only. Each figure below is from one run of
``.ci/run`` on a fresh clone of commit 9927917 with an empty HOME and ``CI=true`` on
2026-12-23, on this 8-core machine, once with all cores and once pinned to two cores with
``taskset -c 0,1`` on the CI process. The pip step found its packages already installed.

.. list-table::
   :header-rows: 1

   * - step
     - 8 cores (s)
     - 2 cores (s)
   * - unit tests (224)
     - 36
     - 45
   * - ``signoff run signoff/primitives.toml``, four cells and three faults
     - 19
     - 44
   * - ``signoff run signoff/lna.toml``, no layout yet
     - 0
     - 1
   * - ``make check``, with the four layouts and our guard-ring check
     - 67
     - 102
   * - whole ``.ci/run``
     - 68
     - 103

The unit tests run one after another, so most of their time is KLayout starting up (about 3 s
for each run that loads SG13_dev) and they gain little from more cores. Each fault of the
primitives rebuilds input_pair in its own copy of the project before its check runs.

The LNA is not drawn yet, so the plan's 2-core run of the whole block is still to come, and
the table will grow with each block, bench and fault.
