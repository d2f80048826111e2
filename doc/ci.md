# CI times

.ci/run prints the wall time of each stage. The figures below are from a run of .ci/run on a clean
clone of e48ac1b (the whole-cell router) with ../shared beside it, an empty HOME and LC_ALL=C,
pinned to two cores (`taskset -c 0,1 bash .ci/run`), on 2026-12-23; it was green (exit status 0,
SIGNOFF OPEN with 10 checks passed). Core-minutes are taken as twice the wall time, which is the
most two cores can spend. Other work ran on the machine's other six cores during the run, and a
few crgen runs of a separate check were not pinned and may have shared cores 0 and 1 for about a
minute of the generator stage. The run of 2777d2e, with the router of before, is given beside it.

| stage | wall time, e48ac1b (s) | core-minutes, at most | wall time, 2777d2e (s) | budget (core-minutes) |
|---|---|---|---|---|
| install (virtual environment, tool and kit checks) | 24 | 0.8 | 22 | not budgeted |
| generator: crgen build, five placed cells, creinvn_2, crmux2_pt_1 and nine cases routed | 182 | 6.1 | 109 | 10, with the GDS and route attempts |
| route attempts: routing of crmux2_cmos_1, crmux2_tg_1 and crfa14_1, each ending with exit status 2 | 136 | 4.5 | 205 | (in the 10 above) |
| cells: GDS and LEF of creinvn_2 and crmux2_pt_1 | 4 | 0.1 | 2 | (in the 10 above) |
| extraction (signoff extract) | 1 | 0.1 | 1 | 45, with characterisation |
| unit tests (24 ctest, 308 pytest) | 286 | 9.5 | 160 | 5 |
| plan check with CP-SAT | 17 | 0.6 | 6 | (in the 10 of the generator) |
| pre-layout truth tables, four cells at tt and ss | 23 | 0.8 | 12 | not budgeted |
| block flow | not built | | | 8 |
| signoff run, whole, with four faults (three of them in a CDL) | 333 | 11.1 | 111 | 32 |
| total | 1006 | 33.5 | 628 | 100 |

Two stages are over their budget, written down here plainly:
- crgen's stages (generator, route attempts, cells and plan check) take 339 s, at most 11.3
  core-minutes against the generator's 10. The whole-cell router spends about 100 s on creinvn_2
  and 85 s on crmux2_pt_1 (runs on eight cores, doc/solver.md), and the route attempts of
  crmux2_cmos_1, crmux2_tg_1 and crfa14_1 take 46, 48 and 42 s.
- The unit tests take 286 s, at most 9.5 core-minutes against 5. tests/test_routed_drc.py runs both
  of the kit's decks on nine routed cases (five before), and tests/test_drawn_contacts.py draws
  every routed plan again to look for a Cont without Metal1.

The faults check took 288 s of the signoff stage for four faults (96 s before):
shared_diffusion_dropped rebuilds crgen and reruns `make check-plans`, which routes creinvn_2,
crmux2_pt_1 and the cases again; enable_inverted_creinvn_2, d0_d1_swapped_crmux2_pt_1 and
select_inverted_crmux2_pt_1 each place and route their patched cell again and draw and extract it.
The four CDL faults of crmux2_tg_1 and crmux2_cmos_1 are not built, since crgen does not route those
cells (design review F-23, F-27), so the faults check with all seven CDL faults is not measured.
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
