# CI times

.ci/run prints the wall time of each stage. The figures below are from runs of .ci/run on a clean
clone with ../shared beside it, an empty HOME and LC_ALL=C, pinned to two cores
(`taskset -c 0,1 bash .ci/run`), on 2026-12-23; each run was green (exit status 0). Core-minutes
are taken as twice the wall time, which is the most two cores can spend. The main column is the
run of 2777d2e, with nothing else running on the machine; the commits after it change documents
and signoff/pending only. The run of b129d87 is given beside it: the same stages took up to 20 %
less there, which is how far two runs on this machine differ.

| stage | wall time, 2777d2e (s) | core-minutes, at most | wall time, b129d87 (s) | budget (core-minutes) |
|---|---|---|---|---|
| install (virtual environment, tool and kit checks) | 22 | 0.7 | 17 | not budgeted |
| generator: crgen build, five placed cells, creinvn_2, crmux2_pt_1 and five cases routed | 109 | 3.6 | 89 | 10, with the GDS and route attempts |
| route attempts: routing of crmux2_cmos_1, crmux2_tg_1, crfa14_1 and mirror_ab, each ending with exit status 2 | 205 | 6.8 | 201 | (in the 10 above) |
| cells: GDS and LEF of creinvn_2 and crmux2_pt_1 | 2 | 0.1 | 2 | (in the 10 above) |
| extraction (signoff extract) | 1 | 0.1 | 1 | 45, with characterisation |
| unit tests (24 ctest, 257 pytest and one listed miss) | 160 | 5.3 | 147 | 5 |
| plan check with CP-SAT | 6 | 0.2 | 6 | (in the 10 of the generator) |
| pre-layout truth tables, four cells at tt and ss | 12 | 0.4 | 12 | not budgeted |
| block flow | not built | | | 8 |
| signoff run, whole, with four faults (three of them in a CDL) | 111 | 3.7 | 113 | 32 |
| total | 628 | 20.9 | 588 | 100 |

Two stages are over their budget in the run of 2777d2e, written down here plainly; in the run of
b129d87 both were just within it:
- crgen's stages (generator, route attempts, cells and plan check) take 322 s, at most 10.7
  core-minutes against the generator's 10 (298 s, 9.9 core-minutes, for b129d87). The route
  attempts are most of it: crmux2_cmos_1 and crmux2_tg_1 try every width to 12 sites and fail
  (design review F-23), and mirror_ab fails every attempt. Before this issue they took 375 s
  (pinned run of 2ec6d84), when crmux2_cmos_1, crmux2_tg_1 and crfa14_1 spent their whole rlimit
  on enumerating placements; the enumeration now ends at its own budget (F-24).
- The unit tests take 160 s, at most 5.3 core-minutes against 5 (147 s, 4.9 core-minutes, for
  b129d87; 214 s for d125a2d, before tests/test_routed_drc.py drew the plans that `make plans`
  routed instead of routing the five cases again). It still routes mirror_ab, a listed miss, to its
  end.

The faults check took 96 s of the signoff stage for four faults (99 s for b129d87):
shared_diffusion_dropped rebuilds crgen and reruns `make check-plans`, which routes creinvn_2,
crmux2_pt_1 and the cases again; enable_inverted_creinvn_2, d0_d1_swapped_crmux2_pt_1 and
select_inverted_crmux2_pt_1 each place and route their patched cell again (crgen alone took 22 s for
crmux2_pt_1 in a run outside CI on 2026-12-23) and draw and extract it. The four CDL faults of
crmux2_tg_1 and crmux2_cmos_1 are not built, since crgen does not route those cells (design review
F-23), so the faults check with all seven CDL faults is not measured. Characterisation, the block
flow, the other planted faults and the 25 mismatch samples are not built yet either, so these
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
