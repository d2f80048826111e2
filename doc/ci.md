# CI times

.ci/run prints the wall time of each stage. The figures below are from one run of .ci/run on a
clean clone of commit b6cef4b with ../shared beside it, an empty HOME and LC_ALL=C, pinned to two
cores (`taskset -c 0,1 bash .ci/run`), on 2026-12-22. Core-minutes are taken as twice the wall
time, which is the most two cores can spend.

| stage | wall time (s) | core-minutes, at most | budget (core-minutes) |
|---|---|---|---|
| install (virtual environment, tool and kit checks) | 24 | 0.8 | not budgeted |
| generator: crgen build, five placed cells, one placed and four routed cases | 53 | 1.8 | 10, with the GDS and route attempts |
| route attempts: routing of the five placed cells, each ending with exit status 2 | 50 | 1.7 | (in the 10 above) |
| cells: GDS and LEF of creinvn_2 | 2 | 0.1 | (in the 10 above) |
| extraction (signoff extract) | 2 | 0.1 | 45, with characterisation |
| unit tests (24 ctest, 228 pytest, of which the kit's DRC of four routed cases takes about 60 s) | 93 | 3.1 | 5 |
| plan check with CP-SAT | 7 | 0.2 | (in the 10 of the generator) |
| pre-layout truth tables, four cells at tt and ss | 16 | 0.5 | not budgeted |
| block flow | not built | | 8 |
| signoff run, whole, with one fault | 103 | 3.4 | 32 |
| total | 350 | 11.7 | 100 |

Every stage is within its budget. crgen's placement and routing of every cell and case, with the
cross-check, take about 2 s of the plan check and 103 s of the generator and route-attempts
stages, 3.5 core-minutes at most against the generator's 10. The route attempts are mostly
crfa14_1's placement with its enumeration of further placements (23 s) before its routing is
refused, and crmux2_cmos_1's 80 routing attempts (11 s). The fault copy rebuilds crgen and reruns
`make check-plans`, which places every cell and routes the four cases again; that takes 79 s of
the signoff stage, where crgen refuses to route buffer and mirror_ab and the plan check reports the
shared stripes. Characterisation, the block flow, the other planted faults and the 25 mismatch
samples are not built yet, so these figures say nothing yet about the 60-minute limit with the
whole library. The pre-layout truth tables were not in the plan's budget table and are listed
apart.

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
