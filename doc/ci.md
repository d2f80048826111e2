# CI times

.ci/run prints the wall time of each stage. The figures below are from a run of .ci/run on a clean
clone of f62b2fe (the whole-cell router with F-29's walls and the LVS test of the routed cases) with
../shared beside it, an empty HOME and LC_ALL=C, pinned to two cores (`taskset -c 0,1 bash .ci/run`),
on 2026-12-23. It was green (exit status 0, SIGNOFF OPEN with 10 checks passed). Core-minutes are
taken as twice the wall time, which is the most two cores can spend. Other work ran on the
machine's other six cores during the run. The run of e48ac1b, the whole-cell router before the
walls, is given beside it.

| stage | wall time, f62b2fe (s) | core-minutes, at most | wall time, e48ac1b (s) | budget (core-minutes) |
|---|---|---|---|---|
| install (virtual environment, tool and kit checks) | 29 | 1.0 | 24 | not budgeted |
| generator: crgen build, five placed cells, creinvn_2, crmux2_pt_1 and nine cases routed | 184 | 6.1 | 182 | 10, with the GDS and route attempts |
| route attempts: routing of crmux2_cmos_1, crmux2_tg_1 and crfa14_1, each ending with exit status 2 | 131 | 4.4 | 136 | (in the 10 above) |
| cells: GDS and LEF of creinvn_2 and crmux2_pt_1 | 5 | 0.2 | 4 | (in the 10 above) |
| extraction (signoff extract) | 4 | 0.1 | 1 | 45, with characterisation |
| unit tests (24 ctest, 320 pytest) | 342 | 11.4 | 286 | 5 |
| plan check with CP-SAT | 11 | 0.4 | 17 | (in the 10 of the generator) |
| pre-layout truth tables, four cells at tt and ss | 29 | 1.0 | 23 | not budgeted |
| block flow | not built | | | 8 |
| signoff run, whole, with four faults (three of them in a CDL) | 324 | 10.8 | 333 | 32 |
| total | 1059 | 35.3 | 1006 | 100 |

Two stages are over their budget, written down here plainly:
- crgen's stages (generator, route attempts, cells and plan check) take 331 s, at most 11.0
  core-minutes against the generator's 10. The walls of F-29 spare creinvn_2, crmux2_tg_1 and
  crmux2_cmos_1 some attempts, but the generator stage did not get shorter on the pin, and the
  route attempts only by 5 s.
- The unit tests take 342 s, at most 11.4 core-minutes against 5. Each routed plan is drawn once for
  the contact, DRC and LVS tests. tests/test_routed_drc.py runs both of the kit's decks on nine
  routed cases, and tests/test_routed_lvs.py, new in this run, runs the kit's LVS deck on the same
  nine and on a wrong nand3 schematic, which took the stage from 286 s to 342 s.

The faults check took 292 s of the signoff stage for four faults:
shared_diffusion_dropped rebuilds crgen and reruns `make check-plans`, which routes creinvn_2,
crmux2_pt_1 and the cases again; enable_inverted_creinvn_2, d0_d1_swapped_crmux2_pt_1 and
select_inverted_crmux2_pt_1 each place and route their patched cell again and draw and extract it.
The four CDL faults of crmux2_tg_1 and crmux2_cmos_1 are not built, since crgen does not route those
cells (design review F-23, F-27, F-29, F-30), so the faults check with all seven CDL faults is not
measured.

Characterisation, the block flow, the other planted faults and the 25 mismatch samples are not built
yet either, so these figures say nothing yet about the 60-minute limit with the whole library. The
pre-layout truth tables were not in the plan's budget table and are listed apart.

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
