# CI times

.ci/run prints the wall time of each stage. The figures below are from one run of .ci/run on a
clean clone of commit b129d87 with ../shared beside it, an empty HOME and LC_ALL=C, pinned to two
cores (`taskset -c 0,1 bash .ci/run`), on 2026-12-23; the run was green (exit status 0). Core-minutes
are taken as twice the wall time, which is the most two cores can spend. The commits after b129d87
change documents and signoff/pending only.

| stage | wall time (s) | core-minutes, at most | budget (core-minutes) |
|---|---|---|---|
| install (virtual environment, tool and kit checks) | 17 | 0.6 | not budgeted |
| generator: crgen build, five placed cells, creinvn_2, crmux2_pt_1 and five cases routed | 89 | 3.0 | 10, with the GDS and route attempts |
| route attempts: routing of crmux2_cmos_1, crmux2_tg_1, crfa14_1 and mirror_ab, each ending with exit status 2 | 201 | 6.7 | (in the 10 above) |
| cells: GDS and LEF of creinvn_2 and crmux2_pt_1 | 2 | 0.1 | (in the 10 above) |
| extraction (signoff extract) | 1 | 0.1 | 45, with characterisation |
| unit tests (24 ctest, 257 pytest and one listed miss) | 147 | 4.9 | 5 |
| plan check with CP-SAT | 6 | 0.2 | (in the 10 of the generator) |
| pre-layout truth tables, four cells at tt and ss | 12 | 0.4 | not budgeted |
| block flow | not built | | 8 |
| signoff run, whole, with four faults (three of them in a CDL) | 113 | 3.8 | 32 |
| total | 588 | 19.6 | 100 |

Every stage that is built is within its budget, two of them narrowly:
- crgen's stages (generator, route attempts, cells and plan check) take 298 s, at most 9.9
  core-minutes against the generator's 10. The route attempts are most of it: crmux2_cmos_1 and
  crmux2_tg_1 try every width to 12 sites and fail (design review F-23), and mirror_ab fails every
  attempt. Before this issue they took 375 s (pinned run of 2ec6d84), when crmux2_cmos_1,
  crmux2_tg_1 and crfa14_1 spent their whole rlimit on enumerating placements; the enumeration now
  ends at its own budget (F-24).
- The unit tests take 147 s, at most 4.9 core-minutes against 5 (214 s in the pinned run of
  d125a2d). tests/test_routed_drc.py now draws the plans that `make plans` routed, which `make unit`
  builds first, instead of routing the five cases again; it still routes mirror_ab, a listed miss,
  to its end.

The faults check took 99 s of the signoff stage for four faults: shared_diffusion_dropped rebuilds
crgen and reruns `make check-plans`, which routes creinvn_2, crmux2_pt_1 and the cases again;
enable_inverted_creinvn_2, d0_d1_swapped_crmux2_pt_1 and select_inverted_crmux2_pt_1 each place and
route their patched cell again (crgen alone took 22 s for crmux2_pt_1 in a run outside CI on
2026-12-23) and draw and extract it. The four CDL faults of crmux2_tg_1 and crmux2_cmos_1 are not
built, since crgen does not route those cells (design review F-23), so the faults check with all
seven CDL faults is not measured. Characterisation, the block flow, the other planted faults and
the 25 mismatch samples are not built yet either, so these figures say nothing yet about the
60-minute limit with the whole library. The pre-layout truth tables were not in the plan's budget
table and are listed apart.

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
