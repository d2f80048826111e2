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
rlimit of 200,000,000 units, seed 1. The placer offers the optimum and up to 31 further placements
a width, found within the enumeration's own budget of 50,000,000 units; the router adds the
optimum spread by one or two empty columns.

The table of the five central cells comes from the sources of the commit that updates it for
design review F-26, on 2026-12-23 (eight cores): creinvn_2 and crmux2_pt_1 from `make plans`
(build/plan/routed/), the other three from `make route-attempts` (build/route/attempts.txt, whose
message now carries the placement's figures), and the CP-SAT time from `make solver-table` (above).

| cell | placement (sites) | routed (sites) | kit counterpart (sites) | Metal2 lines | wire length (nm) | least access points | attempts (fallbacks) | placements offered | rlimit used: placement (of which enumeration) / routing (of which excluded attempts) | CP-SAT time (s) | outcome |
|---|---|---|---|---|---|---|---|---|---|---|---|
| creinvn_2 | 8 | 9 | 9 | 4 | 16,760 | 2 | 70 (69) | 160 | 1,344,466 (1,315,096) / 56,698,234 (36,698,234) | 0.0005 | routed; improvement undecided at the attempt's limit, so not claimed shortest |
| crmux2_pt_1 | 6 | 7 | 10 | 3 | 14,215 | 2 | 71 (70) | 160 | 1,438,742 (1,419,209) / 30,230,098 (14,483,380) | 0.0006 | routed, shortest on the grid; the 34th placement tried; 1 model refused for a Metal1 island |
| crmux2_cmos_1 | 8 | none | 10 | | | | 107 | 6 | 50,747,259 (50,000,304, ended early) / 85,494,091 | 0.0052 | no route at 8 to 12 sites (F-23) |
| crmux2_tg_1 | 8 | none | 10 | | | | 87 | 1 | 51,239,971 (50,000,304, ended early) / 26,726,144 | 0.0082 | no route at 8 to 12 sites (F-23) |
| crfa14_1 | 20 | none | 26 | | | | 0 | 69 | 138,345,302 (50,000,748, ended early) / none | 0.0063 | refused before routing: its 0.15 um fingers are dog bones that the column model does not route (F-14) |

The routed cases, from the same `make plans` and `make route-attempts`:

| case | placement (sites) | routed (sites) | Metal2 lines | wire length (nm) | least access points | attempts | rlimit used, placement / routing (excluded) | outcome |
|---|---|---|---|---|---|---|---|---|
| inverter | 3 | 4 | 0 | 5,250 | 2 | 12 | 3,042 / 1,456,327 (697,071) | routed, shortest on the grid; the fallback case |
| buffer | 4 | 7 | 4 | 10,795 | 2 | 111 | 255,085 / 43,722,323 (23,722,323) | routed; improvement undecided at the attempt's limit |
| facing | 4 | 6 | 3 | 8,350 | 2 | 22 | 1,888 / 39,995,534 (19,995,534) | routed; improvement undecided at the attempt's limit |
| pass_pair | 3 | 4 | 0 | 4,670 | 2 | 12 | 3,042 / 1,597,363 (1,271,508) | routed, shortest on the grid; D1's second access point is its stripe's reach |
| nand2 | 4 | 6 | 3 | 6,935 | 2 | 77 | 258,374 / 41,227,838 (21,227,838) | routed; improvement undecided at the attempt's limit |
| mirror_ab | 4 | none | | | | 60 | 23,727 / 125,696,177 | no route at 4 to 8 sites; a listed miss |

The wire length is the sum over the plan's Metal1 shapes of length less width, stripes, rail straps,
reaches and Via1 landings included. A Metal2 line is a straight run of Metal2 on one column or over
one row. The kit's cells use no Metal2 (sg13g2_mux2_1, sg13g2_einvn_2, sg13g2_xor2_1 and
sg13g2_mux4_1 carry no Via1 or Metal2), so every Metal2 line above is one more than the kit draws.
"Attempts (fallbacks)" counts every routing attempt, and the fallbacks are those before the one that
routed.

creinvn_2 routes at 9 sites, 16.330 um2 as signoff measured, equal to sg13g2_einvn_2 and within its
area goal; crmux2_pt_1 at 7 sites, 12.701 um2 against 18.144 um2 for sg13g2_mux2_1, within its goal
(signoff run of the clean clone of this commit, doc/ci.md). Two access points a pin (design review
DR-16) are what widen the cells: between the rows only the middle track lies on a pin grid row
(F-17). A port's stripe now reaches the grid row short of its track, which routes crmux2_pt_1 and
pass_pair one site narrower than before. The enumeration of crmux2_cmos_1, crmux2_tg_1 and
crfa14_1 ends at its budget (F-24), so their rlimit now reaches routing; crmux2_cmos_1 and
crmux2_tg_1 still route at no width (F-23). The routed cases pass both of the kit's DRC decks
(tests/test_routed_drc.py) and creinvn_2 and crmux2_pt_1 pass signoff's drc.
