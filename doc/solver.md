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
test case only; creinvn_2 is drawn from crgen's routed plan (below).

## Routing

crgen's routing stage (doc/plan_format.md, "Routing") wires a placement on GatPoly, Cont and
Metal1, and on Metal2 with Via1 where Metal1 cannot finish, with two access points on every signal
pin. It tries each width from the optimum's up to four sites wider, 32 placements a width on Metal1
alone and then 4 with Metal2, each attempt within 20,000,000 units, all within the cell's one
rlimit of 200,000,000 units, seed 1. The figures below come from the sources of the commit that
adds this table, on 2026-12-22: creinvn_2 and the test cases from `make plans`
(build/plan/routed/), the other cells and mirror_ab from `make route-attempts`
(build/route/attempts.txt).

| cell | placement (sites) | routed (sites) | kit counterpart (sites) | attempts | wire length (nm) | Metal2 lines | least access points | rlimit used, placement / routing (excluded attempts) | outcome |
|---|---|---|---|---|---|---|---|---|---|
| creinvn_2 | 8 | 9 | 9 | 70 | 17,115 | 4 | 2 | 1,344,466 / 62,564,668 (42,564,668) | routed; the improvement ended undecided at the attempt's limit, so not claimed shortest; 3 models refused for a Metal1 island under M1.d |
| crmux2_pt_1 | 6 | none | 10 | 180 | | | | / 44,607,801 | no route with two access points a pin at 6 to 10 sites; drawn from its plan of before pin access (7 sites, D1 and S with one access point each) |
| crmux2_cmos_1 | 8 | none | 10 | | | | | 200,000,304 in all | rlimit spent on the enumeration of placements, before any routing |
| crmux2_tg_1 | 8 | none | 10 | | | | | 200,000,612 in all | rlimit spent on the enumeration of placements, before any routing |
| crfa14_1 | 20 | none | 26 | | | | | 200,000,748 in all | rlimit spent on the enumeration of placements; its 0.15 um fingers would be refused next (F-14) |
| inverter (case) | 3 | 4 | 3 | 12 | 5,250 | 0 | 2 | 3,042 / 736,899 (507,076) | routed, shortest on the grid; the fallback case |
| buffer (case) | 4 | 7 | | 111 | 10,795 | 4 | 2 | 255,085 / 42,134,179 (22,975,879) | routed, shortest on the grid |
| facing (case) | 4 | 6 | | 22 | 8,310 | 3 | 2 | 1,888 / 40,193,836 (20,193,836) | routed; improvement undecided at the attempt's limit |
| pass_pair (case) | 3 | 5 | | 20 | 5,385 | 0 | 2 | 3,042 / 9,866,929 (6,732,118) | routed, shortest on the grid |
| nand2 (case) | 4 | 6 | 4 | 77 | 6,670 | 3 | 2 | 258,374 / 39,356,316 (19,356,316) | routed; improvement undecided at the attempt's limit |
| mirror_ab (case) | 4 | none | | 60 | | | | / 126,415,572 | no route at 4 to 8 sites; a listed miss |

crgen prints no placement figure when routing fails, so that column is empty for the cells that do
not route. The wire length is the sum over the plan's Metal1 shapes of length less width, stripes,
rail straps and Via1 landings included. A Metal2 line is a straight run of Metal2 on one column or
over one row. The kit's cells use no Metal2 (sg13g2_mux2_1, sg13g2_einvn_2, sg13g2_xor2_1 and
sg13g2_mux4_1 carry no Via1 or Metal2), so every Metal2 line above is one more than the kit draws.

creinvn_2 routes at 9 sites, 16.330 um2 as signoff measured (run of 2026-12-22 on the commit's
tree), equal to sg13g2_einvn_2 and within its area goal, against 12.70 um2 for the plan written
directly before crgen, which used poly straps outside the rows. No 8-site placement routes with two
access points a pin. The requirement of two access points (design review DR-16) is what widens the
cells: before it, the inverter case routed at 3 sites and crmux2_pt_1 at 7 on Metal1 alone; with it,
between the rows only the middle track lies on a pin grid row (F-17). The routed cases pass both of
the kit's DRC decks (tests/test_routed_drc.py) and creinvn_2 passes signoff's drc.
