# CI times

.ci/run prints the wall time of each stage. The figures below are from a run of .ci/run on a clean
clone of c3f1881 (the solved-column router with the fixed grid as its fallback) with ../shared beside
it, an empty HOME and LC_ALL=C, pinned to two cores (`taskset -c 0,1 bash .ci/run`), on 2026-12-23.
It was green (exit status 0, SIGNOFF OPEN with 10 checks passed, faults 4 of 4). Core-minutes are
taken as twice the wall time, which is the most two cores can spend. Other work ran on the machine's
other six cores during the run. The run of f62b2fe, the whole-cell router on the fixed grid alone,
is given beside it.

| stage | wall time, c3f1881 (s) | core-minutes, at most | wall time, f62b2fe (s) | budget (core-minutes) |
|---|---|---|---|---|
| install (virtual environment, tool and kit checks) | 16 | 0.5 | 29 | not budgeted |
| generator: crgen build, five placed cells, creinvn_2, crmux2_pt_1 and nine cases routed | 465 | 15.5 | 184 | 10, with the GDS and route attempts |
| route attempts: crmux2_cmos_1, crmux2_tg_1, crfa14_1 and tg_select, as parallel jobs, each ending with exit status 2 | 328 | 10.9 | 131 | (in the 10 above) |
| cells: GDS and LEF of creinvn_2 and crmux2_pt_1 | 2 | 0.1 | 5 | (in the 10 above) |
| extraction (signoff extract) | 1 | 0.0 | 4 | 45, with characterisation |
| unit tests (24 ctest in parallel, 404 pytest and one listed miss) | 313 | 10.4 | 342 | 5 |
| plan check with CP-SAT | 10 | 0.3 | 11 | (in the 10 of the generator) |
| pre-layout truth tables, four cells at tt and ss | 11 | 0.4 | 29 | not budgeted |
| block flow | not built | | | 8 |
| signoff run, whole, with four faults (three of them in a CDL) | 445 | 14.8 | 324 | 32 |
| total | 1591 | 53.0 | 1059 | 100 |

Two stages are over their budget, written down here plainly:
- crgen's stages (generator, route attempts, cells and plan check) take 805 s, at most 26.8
  core-minutes against the generator's 10. The solved columns take far longer than the fixed grid to
  prove a placement unroutable (design review F-32): crmux2_pt_1, nand3 and aoi21 each spend most of
  their rlimit of 200,000,000 units, and the search for the shortest wiring of the narrowest routing
  may take 60,000,000 more.
- The unit tests take 313 s, at most 10.4 core-minutes against 5. The ctests that route cases in
  full (routes_same_bytes_twice, routing_refuses_rlimit_spent, refuses_unroutable and the units)
  and both of the kit's DRC decks and its LVS deck on nine routed cases are most of it.

The faults check took 428 s of the signoff stage for four faults: shared_diffusion_dropped rebuilds
crgen and reruns `make check-plans`, which routes creinvn_2, crmux2_pt_1 and the cases again;
enable_inverted_creinvn_2, d0_d1_swapped_crmux2_pt_1 and select_inverted_crmux2_pt_1 each place and
route their patched cell again and draw and extract it. The four CDL faults of crmux2_tg_1 and
crmux2_cmos_1 are not built, since crgen does not route those cells (design review F-29 to F-32), so
the faults check with all seven CDL faults is not measured.

An unpinned clean-clone run of 548e81b on eight cores (other runs sharing them) took 336 s for the
generator, 543 s for the route attempts when they still ran one after another, and 720 s for the
test stage; it failed only on crmux2_pt_1's committed LEF, which was still the 9-site one.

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
