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

crgen's routing stage (doc/plan_format.md, "Routing") wires a placement over a grid of the whole
cell, five Metal1 tracks high, on GatPoly, Cont and Metal1, and on Metal2 with Via1 where Metal1
cannot finish. It chooses each stripe's contacts among the PCell's positions and gives every signal
pin two access points. It tries each width from the optimum's up to four sites wider, 8 placements a
width on Metal1 alone (20,000,000 units an attempt) and then 2 with Metal2 (60,000,000 units an
attempt), all within the cell's one rlimit of 200,000,000 units, seed 1. The placer offers the
optimum and up to 31 further placements a width, found within the enumeration's own budget of
50,000,000 units, and the router adds the optimum spread by one or two empty columns. Placements
whose gate end caps lie within Gat.d of a wider finger's Activ are not tried (design review F-27).

The figures of the routed cells and cases come from `make plans` on the sources of the commit that
added the closed-in stripe to F-29 (2026-12-23, eight cores; build/plan/routed/), and the CP-SAT time from `make solver-table` (above).
crmux2_cmos_1 and crmux2_tg_1 do not route and have no plan. Their figures are crgen's message when
it stops, as `make route-attempts` recorded it in the same run. The walls of F-29 changed the
attempts and rlimit of some rows, not a routed width or wire length: creinvn_2 took 30 attempts and
101,918,022 units before, crmux2_tg_1 57,065,203 units of routing and crmux2_cmos_1 45,037,475.

| cell | placement (sites) | routed (sites) | kit counterpart (sites) | Metal2 lines | wire length (nm) | least access points | contacts taken of offered | attempts | placements offered | rlimit used: placement (of which enumeration) / routing (of which excluded attempts) | Gat.d clashes excluded | Metal2 only (F-29) | CP-SAT time (s) | outcome |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| creinvn_2 | 8 | 10 | 9 | 6 | 19,430 | 2 | 14/21 | 6 | 160 | 1,344,466 (1,315,096) / 82,186,353 (22,186,353) | 0 | 165 | 0.0005 | routed; improvement undecided at the attempt's limit, so not claimed shortest |
| crmux2_pt_1 | 6 | 9 | 10 | 0 | 17,460 | 2 | 14/26 | 21 | 160 | 1,438,742 (1,419,209) / 85,836,801 (65,836,801) | 40 | 0 | 0.0006 | routed; improvement undecided at the attempt's limit |
| crmux2_cmos_1 | 8 | none | 10 | | | | | 3 | 6 | 50,747,259 (50,000,304, ended early) / 40,076,864 | 25 of 26 | 1 of 1 | 0.0052 | no route at 8 to 12 sites: the one placement free of the Gat.d clash closes YB's pMOS stripe in (F-29), and each attempt with Metal2 proved unroutable (F-23, F-27, F-29, F-30) |
| crmux2_tg_1 | 8 | none | 10 | | | | | 7 | 1 | 51,239,971 (50,000,304, ended early) / 26,106,824 | 15 of 21 | 6 of 6 | 0.0082 | no route at 8 to 12 sites: the 6 placements free of the Gat.d clash are all F-29 walls, and each attempt with Metal2 proved unroutable (F-23, F-27, F-29, F-30) |
| crfa14_1 | 20 | none | 26 | | | | | 0 | | | | | 0.0063 | refused before routing: its 0.15 um fingers are dog bones that the column model does not route (F-14) |

The routed cases, from the same `make plans`:

| case | placement (sites) | routed (sites) | Metal2 lines | wire length (nm) | least access points | contacts taken of offered | attempts | placements offered | rlimit used, placement / routing (excluded) | Gat.d clashes excluded | Metal2 only (F-29) | outcome |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inverter | 3 | 3 | 0 | 4,460 | 2 | 4/6 | 1 | 4 | 3,042 / 387,273 (0) | 0 | 0 | routed at its optimum, shortest on the grid |
| nand2 | 4 | 4 | 0 | 7,365 | 2 | 5/12 | 1 | 60 | 258,374 / 602,010 (0) | 0 | 24 | routed at its optimum, shortest on the grid |
| mirror_ab | 4 | 4 | 0 | 5,750 | 2 | 4/7 | 1 | 10 | 23,727 / 1,034,362 (0) | 0 | 4 | routed at its optimum, shortest on the grid |
| buffer | 4 | 5 | 0 | 8,930 | 2 | 10/16 | 1 | 50 | 255,085 / 20,000,000 (0) | 18 | 0 | routed; improvement undecided at the attempt's limit |
| facing | 4 | 5 | 0 | 8,100 | 2 | 6/9 | 7 | 4 | 1,888 / 3,235,676 (1,490,081) | 0 | 0 | routed, shortest on the grid |
| pass_pair | 3 | 5 | 0 | 8,995 | 2 | 5/10 | 13 | 4 | 3,042 / 27,330,256 (7,330,256) | 0 | 0 | routed; improvement undecided at the attempt's limit; the fallback case |
| tg_pair | 3 | 5 | 0 | 8,130 | 2 | 5/10 | 9 | 4 | 1,888 / 17,029,354 (3,167,392) | 0 | 2 | routed, shortest on the grid |
| nand3 | 5 | 6 | 0 | 8,900 | 2 | 6/16 | 14 | 140 | 1,209,657 / 34,165,972 (14,165,972) | 0 | 107 | routed; improvement undecided at the attempt's limit |
| aoi21 | 5 | 7 | 0 | 13,930 | 2 | 15/30 | 21 | 140 | 1,476,782 / 51,420,182 (43,033,294) | 0 | 103 | routed, shortest on the grid |

tests/cases/tg_select.cdl (two transmission gates onto one output, the select stage of crmux2_tg_1
alone) does not route (design review F-31). `make route-attempts` tries it one site wider than its
placement optimum only. On the working tree of fefcff5 with the case added (2026-12-23, eight cores)
it recorded "does not route in 7 attempts on 3 placements (0 more break Gat.d; 1 tried with Metal2
only, which Metal1 alone cannot route) of 4 to 5 sites (rlimit used 9117786)", in 5 s. With the
default four sites wider, the cell's 200,000,000 units are spent at 8 sites, in 126 s.

The wire length is the sum of length less width over the plan's Metal1 shapes, with contact runs,
rail straps, poly contact pads and Via1 landings included. A Metal2 line is a straight run of Metal2
on one column or along one track. The kit's cells use no Metal2 (sg13g2_mux2_1, sg13g2_einvn_2,
sg13g2_xor2_1 and sg13g2_mux4_1 carry no Via1 or Metal2), so every Metal2 line above is one more
than the kit draws. "Contacts taken of offered" counts the diffusion contacts drawn against the
PCell positions of every stripe, series nodes included. "Gat.d clashes excluded" counts the
placements set aside before routing (F-27), and for the two muxes it is given out of every placement
offered or spread. "Metal2 only" counts the placements that F-29 proves Metal1 alone cannot route,
which are tried with Metal2 only.

With the old router (the plans of commit 0308b36), creinvn_2 routed at 9 sites with 4 Metal2 lines
and crmux2_pt_1 at 7 with 3. Both cells are now wider. creinvn_2 at 10 sites (18.144 um2) no longer
meets its area goal of 16.330 um2, the area of sg13g2_einvn_2, and crmux2_pt_1 at 9 sites (16.330
um2) still meets its goal of 18.144 um2, the area of sg13g2_mux2_1. nand2 routes at the 4 sites of
sg13g2_nand2_1. Of the routing goals (crmux2_pt_1 at 6 sites, creinvn_2, crmux2_tg_1 and
crmux2_cmos_1 at 8, all with no Metal2, and nand2 at 4), only nand2's is met. What widens the cells
is pin access (F-28). What stops crmux2_cmos_1 and crmux2_tg_1 is that the grid gives a net few
ways across the gap: a pad on a gap track closes that track to both neighbouring stripe columns, and
a column of facing gates closes both (F-30). crmux2_tg_1's placements are also F-29 walls, which
need Metal2. The Gat.d exclusion (F-27) narrows the placements further, but dropping it, dropping
pin access, or allowing Metal2 on every half-column did not make either mux route in the debugging
runs of F-30.

pass_pair is the fallback's live case (DR-23). Its 3-site optimum cannot route, because its four
ports need two access points each and a 3-site cell has two interior pin grid columns, both over
stripes. The inverter, the fallback case of the old router, now routes at its 3-site optimum, and
mirror_ab, a listed miss before, routes at 4. The routed cases and both routed cells pass both of
the kit's DRC decks, drawn from these plans and run as tests/test_routed_drc.py runs them.
