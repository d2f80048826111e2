# crimux

crimux is a library of row cells for IHP SG13G2 at 1.2 V: rival 2:1 multiplexer topologies,
tri-state drivers and a 14-transistor full adder, for choosing the select stage of carry-select
logic. The cells are drawn by the project's own generator from their CDL, fit the kit's CoreSite
row (0.48 x 3.78 um) and abut the kit's sg13g2_stdcell cells.

## Cells

| cell | function | area (um2) | kit counterpart (um2) | state |
|---|---|---|---|---|
| creinvn_2 | Z = !A, high impedance when TE_B = 1 | 18.144 | sg13g2_einvn_2 (16.330) | drawn by crgen at 10 sites (6 Metal2 lines) on the fixed half-column grid, DRC, LVS and logic clean; over its area goal |
| crmux2_cmos_1 | Y = S ? D1 : D0 | | sg13g2_mux2_1 (18.144) | schematic and placement; crgen does not route it yet (design review F-30, F-32, F-33) |
| crmux2_tg_1 | Y = S ? D1 : D0 | | sg13g2_mux2_1 (18.144) | schematic and placement; crgen does not route it yet (design review F-29, F-31, F-32, F-33) |
| crmux2_pt_1 | Y = S ? D1 : D0 | 14.515 | sg13g2_mux2_1 (18.144) | drawn by crgen on solved columns at 8 sites on Metal1 alone, two access points a pin, DRC, LVS and logic clean; guarded by its swap and select faults |
| crfa14_1 | SUM = A ^ B ^ CIN, COUT = A.B + CIN.(A ^ B) | | 2 x sg13g2_xor2_1 + sg13g2_mux2_1 (47.174) | schematic and placement; not routed (0.15 um fingers) |

The area is the routed width in sites times the site's 1.8144 um2, as signoff measures it, from
`make plans` on solved columns (2026-12-23). A cell with a schematic and a placement has its CDL and
sizes in cells/CELL/ and a plan placed by crgen, but no wiring or layout yet: crgen finds no route
for it within its budget (doc/solver.md, "Routing"). creinvn_2 and
crmux2_pt_1 are drawn from crgen's routed plans alone, so a fault planted in their CDL reaches
their layout.
Every missing cell, view, study and fault is listed in signoff/pending.

The cells are checked at tt (1.2 V, 25 C) and ss (1.08 V, 125 C) only. crmux2_pt_1 and crfa14_1
finish some edges through a pass device that stops a threshold short of the rail, and those edges
slow sharply as the temperature falls, so ss at 125 C does not bound their delay. At ss and 1.08 V
both cells fail the 2 ns truth-table walk at 25 C and at -40 C (the walk of study/adder/truth.py on
their schematics, run with those two corners on a working copy on 2026-12-24).

## Build and test

    make            # set-up, then every view of every built cell: GDS, LEF, extracted netlist; copies views
    make test       # set-up, unit tests, then signoff run signoff/crimux.toml whole

Both commands first run `make setup`, which creates a virtual environment in build/venv from the
interpreter given by PYTHON (default python3) and installs the pinned packages of requirements.txt
into it, KLayout's Python module among them. Every Python step of the Makefile, the tests and
crgen's CMake use build/venv/bin/python, so an operating system's Python that refuses system-wide
installs (PEP 668) works as well as any other. build/setup.done records the set-up.

`make plans` builds crgen, places every cell with a schematic into build/plan/CELL.json and routes
creinvn_2, crmux2_pt_1 and the test cases of tests/cases (inverter, buffer, facing, pass_pair, nand2,
mirror_ab, nand3, aoi21, tg_pair) into build/plan/routed/. crgen routes on solved columns, every
column's x chosen by z3 with the wiring; where that finds nothing within half of the cell's rlimit,
the fixed half-column grid of the previous router routes the cell with the rest (design review
F-32), and the plan says which in `routing.fixed_grid`.
`make check-plans` checks each plan against its CDL and against OR-Tools CP-SAT's proved optimum,
and recounts a routed plan's connectivity, wire length, Metal2 lines, pins and their access points
and each stripe's contacts (gen/plan_check.py, gen/crosscheck.py). `make route-attempts` tries to
route every other placed cell, and the case tests/cases/tg_select.cdl that does not route (a listed
miss, design review F-31), and records each outcome in build/route/attempts.txt; exit status 2 (no route within the budget) is recorded, any
other status fails. `make solver-table` prints the widths of doc/solver.md.
The unit tests draw each routed case once and run it through both of the kit's DRC decks
(tests/test_routed_drc.py) and the kit's LVS deck against its CDL (tests/test_routed_lvs.py).
`make CELL=creinvn_2 gds` rebuilds one cell. `make views` copies the built LEF over the committed
one in cells/CELL/, and signoff's rebuilt check compares the two on every run.
`make study-einvn` runs creinvn_2 beside sg13g2_einvn_2 in benches/cmp_einvn_2.sp at tt and ss.
`make template` rewrites template/sg13g2_row.json from the kit.

Pin directions in the LEF come from the CDL's *.PININFO line, and an output that the cell's Verilog
model drives through bufif0, bufif1, notif0, notif1 or a 'bz assignment is written OUTPUT TRISTATE.

## Tools

The project needs, on PATH: python3 (3.11 or later) with its venv and ensurepip modules, KLayout,
Magic, Netgen, ngspice, GNU make, g++ with C++17, CMake 3.16 or later, the Boost headers, the
IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk) and `signoff`. pytest, z3-solver, ortools and
the klayout module come from requirements.txt. .ci/run installs make, g++, cmake, the Boost headers
and python3-venv from Debian when they are missing.

`signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI
prints. No release is made while that list has a row.

## Layout

| folder | contents |
|---|---|
| template/ | the row template and its extractor (KLayout Python) |
| gen/ | crgen, the placer (C++17 with z3, CMake, its ctest units in gen/tests), the CP-SAT cross-check and plan check, the drawing script and the LEF writer |
| cells/CELL/ | CDL, committed LEF, Verilog model, notes |
| benches/ | SPICE benches |
| study/ | study scripts: the einvn comparison, the adder's truth table, the solver table |
| signoff/ | signoff configuration, locked limits, pending list |
| tests/ | unit tests; cases/ holds inputs written here, fixtures/ files taken from elsewhere |
| doc/ | plan and template formats, solver study, design review table, CI times |

The plan format between the generator and the drawing script is in doc/plan_format.md, and the
template format in doc/template_format.md.

## Packages

requirements.txt pins z3-solver 5.4.0.0, whose wheel also carries the z3 C++ headers and libz3
that crgen is built against, ortools 9.15.6755 for the CP-SAT cross-check, klayout 0.30.12 for the
scripts that read GDS outside KLayout, and pytest 9.2.0. All are served under the names that the
plan gives. Scripts run by `klayout -zz` use the KLayout program's own Python instead.
