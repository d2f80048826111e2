# CI times

.ci/run prints the wall time of each stage. The figures below are from one run of .ci/run on a
clean clone of commit 2ec6d84 with ../shared beside it, an empty HOME and LC_ALL=C, pinned to two
cores (`taskset -c 0,1 bash .ci/run`), on 2026-12-22. Core-minutes are taken as twice the wall
time, which is the most two cores can spend.

| stage | wall time (s) | core-minutes, at most | budget (core-minutes) |
|---|---|---|---|
| install (virtual environment, tool and kit checks) | 21 | 0.7 | not budgeted |
| generator: crgen build, five placed cells, creinvn_2 and five cases routed | 96 | 3.2 | 10, with the GDS and route attempts |
| route attempts: routing of crmux2_cmos_1, crmux2_tg_1, crmux2_pt_1, crfa14_1 and mirror_ab, each ending with exit status 2 | 270 | 9.0 | (in the 10 above) |
| cells: GDS and LEF of creinvn_2 and crmux2_pt_1 | 3 | 0.1 | (in the 10 above) |
| extraction (signoff extract) | 1 | 0.1 | 45, with characterisation |
| unit tests (24 ctest, 254 pytest and one listed miss, of which the kit's DRC of five routed cases and the miss take about 130 s) | 188 | 6.3 | 5 |
| plan check with CP-SAT | 6 | 0.2 | (in the 10 of the generator) |
| pre-layout truth tables, four cells at tt and ss | 12 | 0.4 | not budgeted |
| block flow | not built | | 8 |
| signoff run, whole, with two faults | 109 | 3.6 | 32 |
| total | 706 | 23.6 | 100 |

Two stages are over their budget, written down here plainly:
- crgen's stages (generator, route attempts, cells and plan check) take 375 s, at most 12.5
  core-minutes against the generator's 10. The route attempts are most of it: crmux2_cmos_1,
  crmux2_tg_1 and crfa14_1 spend their whole rlimit of 200,000,000 units on enumerating placements
  up to four sites wider, and crmux2_pt_1 and mirror_ab fail every attempt; each takes 30 to 65 s.
  The routing widths grew from two to four sites wider in this commit, which made the enumeration
  longer.
- The unit tests take 188 s, at most 6.3 core-minutes against 5: the crgen unit tests now route the
  inverter twice and nand2 with Metal2, and tests/test_routed_drc.py routes and checks five cases
  and tries mirror_ab, a listed miss, to its end.

The fault copies route their own cells again within the signoff stage: shared_diffusion_dropped
rebuilds crgen and reruns `make check-plans`, which routes creinvn_2 and the cases again, and
enable_inverted_creinvn_2 routes the patched creinvn_2 (about 25 s) and draws and extracts it; the
two took 93 s of the signoff stage. Characterisation, the block flow, the other planted faults and
the 25 mismatch samples are not built yet, so these figures say nothing yet about the 60-minute
limit with the whole library. The pre-layout truth tables were not in the plan's budget table and
are listed apart.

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
