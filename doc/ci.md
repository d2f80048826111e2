# CI times

.ci/run prints the wall time of each stage. The figures below are from one run of .ci/run on a
clean clone of commit 7ddc0b3 with ../shared beside it, an empty HOME and LC_ALL=C, pinned to two
cores (`taskset -c 0,1 bash .ci/run`), on 2026-12-22. Core-minutes are taken as twice the wall
time, which is the most two cores can spend.

| stage | wall time (s) | core-minutes, at most | budget (core-minutes) |
|---|---|---|---|
| install (set-up, tool and kit checks) | 2 | 0.1 | not budgeted |
| generator: crgen build and its six plans | 48 | 1.6 | 10, with the GDS |
| cells: GDS and LEF of creinvn_2 | 2 | 0.1 | (in the 10 above) |
| extraction (signoff extract) | 1 | 0.1 | 45, with characterisation |
| unit tests (21 ctest, 192 pytest) | 24 | 0.8 | 5 |
| plan check with CP-SAT | 3 | 0.1 | (in the 10 of the generator) |
| pre-layout truth tables, four cells at tt and ss | 17 | 0.6 | not budgeted |
| block flow | not built | | 8 |
| signoff run, whole, with one fault | 50 | 1.7 | 32 |
| total | 147 | 4.9 | 100 |

Every stage is within its budget. The generator stage is mostly the compile of crgen (Boost.JSON
and the z3 C++ header) and the z3 proof of crfa14_1, about 17 s on one core. The fault rebuilds
crgen in its copy and places every cell again, which takes most of the 34 s of signoff's faults
check. Characterisation, the block flow, the other planted faults and the 25 mismatch samples are
not built yet, so these figures say nothing yet about the 60-minute limit with the whole library.
The pre-layout truth tables were not in the plan's budget table and are listed apart.

## Set-up with an operating system's Python

`make setup` builds a virtual environment in build/venv from the python3 on PATH and installs
requirements.txt into it. Two clean-clone runs of .ci/run on commit e47dd82, each with ../shared
beside the clone, an empty HOME and LC_ALL=C, were green, and `make` then `make test` passed in
each clone afterwards.

| run | PATH | python3 | install (s) | generator (s) | test (s) | verdict |
|---|---|---|---|---|---|---|
| system Python | /usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin, in `env -i` | /usr/bin/python3 3.13.5, externally managed (PEP 668) | 15 | 41 | 77 | SIGNOFF OPEN, 10 passed |
| default PATH | the machine's own | pyenv's python3 3.11.7 | 17 | 43 | 98 | SIGNOFF OPEN, 10 passed |

Both runs were not pinned. The second ran while `make` and `make test` of the first clone used
the same two cores, so its times are longer and are not budget figures.
