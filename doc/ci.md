# CI times

.ci/run prints the wall time of each stage. The figures below are from one run of .ci/run on a
clean clone of commit 5694773 with ../shared beside it and an empty HOME, pinned to two cores
(`taskset -c 0,1 bash .ci/run`), on 2026-12-22. Core-minutes are taken as twice the wall time,
which is the most two cores can spend.

| stage | wall time (s) | core-minutes, at most | budget (core-minutes) |
|---|---|---|---|
| install (pip, tool and kit checks) | 2 | 0.1 | not budgeted |
| cells: GDS and LEF of creinvn_2 | 2 | 0.1 | 10 |
| extraction (signoff extract) | 1 | 0.1 | 45, with characterisation |
| block flow | not built | | 8 |
| unit tests (69) | 13 | 0.4 | 5 |
| signoff run, whole | 13 | 0.4 | 32 |
| total | 31 | 1.0 | 100 |

Every stage is within its budget. Characterisation, the block flow, the planted faults and the 25
mismatch samples are not built yet, so these figures hold for one cell only and say nothing yet
about the 60-minute limit with the whole library.
