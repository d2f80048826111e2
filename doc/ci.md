# CI times

.ci/run prints the wall time of each stage. The figures below are from one run of .ci/run on a
clean clone of commit 11fcb30 with ../shared beside it, an empty HOME and LC_ALL=C, pinned to two
cores (`taskset -c 0,1 bash .ci/run`), on 2026-12-22. Core-minutes are taken as twice the wall
time, which is the most two cores can spend.

| stage | wall time (s) | core-minutes, at most | budget (core-minutes) |
|---|---|---|---|
| install (virtual environment, tool and kit checks) | 18 | 0.6 | not budgeted |
| generator: crgen build, five placed cells, crmux2_pt_1 and five cases routed | 55 | 1.8 | 10, with the GDS and route attempts |
| route attempts: routing of creinvn_2, crmux2_cmos_1, crmux2_tg_1 and crfa14_1, each ending with exit status 2 | 137 | 4.6 | (in the 10 above) |
| cells: GDS and LEF of creinvn_2 and crmux2_pt_1 | 3 | 0.1 | (in the 10 above) |
| extraction (signoff extract) | 1 | 0.1 | 45, with characterisation |
| unit tests (24 ctest, 229 pytest, of which the kit's DRC of five routed cases takes about 75 s) | 95 | 3.2 | 5 |
| plan check with CP-SAT | 8 | 0.3 | (in the 10 of the generator) |
| pre-layout truth tables, four cells at tt and ss | 15 | 0.5 | not budgeted |
| block flow | not built | | 8 |
| signoff run, whole, with one fault | 107 | 3.6 | 32 |
| total | 439 | 14.6 | 100 |

Every stage is within its budget. crgen's placement and routing of every cell and case, with the
cross-check, take the generator, route-attempts, cells and plan check stages, 203 s or 6.8
core-minutes at most against the generator's 10. The route attempts are mostly crmux2_cmos_1 and
crmux2_tg_1 (47 s and 50 s), which spend their whole rlimit of 200,000,000 units on enumerating
placements with aligned gates, and crfa14_1's placement (35 s) before its routing is refused. The
fault copy rebuilds crgen and reruns `make check-plans`, which places every cell and routes
crmux2_pt_1 and the cases again, where crgen refuses the cases whose rows the fault breaks and the
plan check reports the shared stripes; that takes 86 s of the signoff stage. Characterisation, the
block flow, the other planted faults and the 25 mismatch samples are not built yet, so these
figures say nothing yet about the 60-minute limit with the whole library. The pre-layout truth
tables were not in the plan's budget table and are listed apart.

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
