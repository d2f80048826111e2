# Placement solver

crgen places the devices of a cell from its CDL before any wiring is drawn. Each row (nMOS and
pMOS) is one chain of devices on the 510 nm contact columns of the kit's PCells, and neighbours
either share a diffusion stripe of one net or are separated by a break of one column. The model
and the plan that records it are defined in doc/plan_format.md ("Placement").

z3 proves the least width in sites and then the fewest breaks at that width. The model uses
successor Booleans within a row, one Boolean a device for the order of its source and drain, and
an integer column a device. A device with several fingers is one unit. The mirror image of every
placement is excluded. The search starts at the lower bound (the densest row with no break) and
raises the width one site at a time, so every width below the answer is proved unsat. Each check
gets what is left of the cell's rlimit (200,000,000 units, set in the Makefile), and the seed is 1.
A check that ends undecided, or past the budget, stops crgen with exit status 2 and no plan, so a
worse width is never written.

gen/crosscheck.py builds the same model from the CDL on its own with OR-Tools CP-SAT (one worker,
seed 1, 20 s of deterministic time) and must prove the same optimum. gen/plan_check.py reads each
plan and its CDL and confirms that every shared stripe joins terminals of one net, that the rows,
columns, breaks and width agree, that the greedy figures are those of the netlist-order chain, and
that z3's sites and breaks equal CP-SAT's. `make check-plans` runs it on the five cells and on
tests/cases/no_sharing.cdl, which needs a break in each row and would be one site narrower if
crgen shared a stripe between two nets.

## Results

The table was printed by `make solver-table` on the sources of commit 561d130 (the run of 2026-12-22,
eight cores). Devices and fingers are counted after folding. The kit counterpart's width is the
sum of its cells' LEF sizes.

| cell | devices (fingers) | z3 (sites) | greedy (sites) | CP-SAT (sites) | kit counterpart (sites) | breaks, z3 / CP-SAT | rlimit used | CP-SAT deterministic time (s) |
|---|---|---|---|---|---|---|---|---|
| creinvn_2 | 6 (10) | 8 | 9 | 8 | 9 | 2 / 2 | 29370 | 0.0005 |
| crmux2_cmos_1 | 12 (12) | 8 | 12 | 8 | 10 | 0 / 0 | 746760 | 0.0052 |
| crmux2_tg_1 | 12 (12) | 8 | 12 | 8 | 10 | 0 / 0 | 1239472 | 0.0082 |
| crmux2_pt_1 | 6 (6) | 6 | 7 | 6 | 10 | 2 / 2 | 19533 | 0.0006 |
| crfa14_1 | 14 (20) | 20 | 23 | 20 | 26 | 5 / 5 | 88344554 | 0.0063 |

On every cell z3's width is no larger than the greedy one and equal to CP-SAT's, and the breaks
agree as well. crfa14_1 takes most of the z3 time, about 20 s on one core, because its pMOS row
holds eight devices, six of them with two fingers.

These are placement widths. Routing may widen a cell, and the routed width is the one that the area
goals judge.

## creinvn_2

crgen places creinvn_2 in 8 sites, one more than the 7 of its plan written directly
(tests/cases/creinvn_2.plan.json). In each row the two-finger enable device has one net on both
outer stripes (VSS n1 VSS, and VDD n2 VDD), so it can meet the TE inverter or the data pair but not
both, and each row needs a break. The written plan reaches 7 sites by splitting each enable device
into two single-finger parts, one on each side of the data pair, which the model does not do,
because a multi-finger device is placed as one unit. The written plan stays the drawing backend's
test case and the drawn creinvn_2 until routing draws crgen's plans.

## Routing

crgen's routing stage (doc/plan_format.md, "Routing") wires a placement on GatPoly, Cont and
Metal1, trying the optimum first and then further placements of its width and up to two sites
wider, those with the most gates of one net aligned across the rows first and then the fewest
breaks, within the cell's one rlimit. The figures below come from the sources of the commit that
adds this table, on 2026-12-22: crmux2_pt_1 and the test cases from `make plans`
(build/plan/routed/), the other cells from `make route-attempts` (build/route/attempts.txt). The
rlimit is 200,000,000 units a cell and the seed 1.

| cell | placement (sites) | routed (sites) | kit counterpart (sites) | attempts | wire length (nm) | Metal2 segments | rlimit used, placement / routing | outcome |
|---|---|---|---|---|---|---|---|---|
| crmux2_pt_1 | 6 | 7 | 10 | 33 | 14,160 | 0 | 794,719 / 7,295,624 | routed, shortest on the grid; signoff's drc, lvs, pex and logic pass |
| creinvn_2 | 8 | none | 9 | 96, 8 to 9 sites | | | / 20,966,770 | no route on Metal1 |
| crmux2_cmos_1 | 8 | none | 10 | | | | 199,750,368 / 293,208 | rlimit spent: the enumeration of aligned placements took nearly all of it |
| crmux2_tg_1 | 8 | none | 10 | | | | 200,000,612 / 0 | rlimit spent on the enumeration, before any routing |
| crfa14_1 | 20 | none | 26 | 0 | | | / 0 | refused: 0.15 um fingers are dog-bone PCells (design review F-14) |
| inverter (case) | 3 | 3 | | 1 | 5,215 | 0 | 1,902 / 123,337 | routed |
| buffer (case) | 4 | 5 | | 3 | 9,925 | 0 | 163,404 / 1,232,129 | routed |
| mirror_ab (case) | 4 | 4 | | 2 | 6,215 | 0 | 14,782 / 305,332 | routed |
| facing (case) | 4 | 4 | | 1 | 8,115 | 0 | 1,392 / 273,104 | routed |
| pass_pair (case) | 3 | 3 | | 1 | 4,575 | 0 | 1,902 / 193,226 | routed |
| nand2 (case) | 4 | none | 4 | 60, 4 to 5 sites | | | / 5,584,952 | no route on Metal1, kept as a failing case |

crgen prints no placement figure when routing fails, so that column is empty for creinvn_2. The
wire length is the sum over the plan's Metal1 shapes of length less width, stripes and rail straps
included. Nothing uses Metal2.

crmux2_pt_1's optimum of 6 sites does not route; its 33rd placement does, at 7 sites, with both
pass devices, both inverters and every gate pair aligned across the rows. At 7 sites it is 12.701
um2, as signoff measured, against 18.144 um2 for sg13g2_mux2_1. The routed cases and crmux2_pt_1
pass both of the kit's DRC decks (tests/test_routed_drc.py for the cases, signoff for the cell).
