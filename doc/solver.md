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

crgen's routing stage (doc/plan_format.md, "Routing") places every column with the wiring: z3
chooses each stripe's, gate's and wiring column's x on the 5 nm grid, within the device rules
between columns, and routes GatPoly, Cont and Metal1, with Metal2 and Via1 where Metal1 cannot
finish, over six tracks that include the gap's pin row. It gives every signal pin two access
points. The search tries the least width with two placements, then the widest (the optimum's
plus four sites) and one site narrower at a time while a placement still routes, 8 placements a
width on Metal1 alone (20,000,000 units an attempt, first routing only) and 2 with Metal2
(60,000,000 units), and seeks the shortest wiring of the narrowest routing within 60,000,000 units.
Until it has routed, it spends at most half of the cell's rlimit of 200,000,000 units, seed 1; with
the rest, the fixed half-column grid of the previous router routes a cell that it did not (design
review F-32).

The figures come from `make check-plans` on the sources of 548e81b (2026-12-23, eight cores shared
with other runs; build/plan/routed/). Every plan in the table passes the plan check, and the drawn
cases pass both of the kit's DRC decks and its LVS deck (tests/test_routed_drc.py,
tests/test_routed_lvs.py); creinvn_2 and crmux2_pt_1 pass signoff.

| cell or case | placement (sites) | routed (sites) | width (nm) | Metal2 lines | contacts taken of offered | wire length (nm) | least access points | attempts | rlimit used: placement / routing | routed on | shortest |
|---|---|---|---|---|---|---|---|---|---|---|---|
| creinvn_2 | 8 | 10 | 4,800 | 6 | 14/21 | 19,430 | 2 | 3 | 1,344,466 / 181,514,120 | fixed grid | not proved |
| crmux2_pt_1 | 6 | 8 | 3,840 | 0 | 12/23 | 17,105 | 2 | 16 | 1,438,742 / 198,561,258 | solved columns | not proved |
| inverter | 3 | 3 | 1,440 | 0 | 4/6 | 4,240 | 2 | 2 | 3,042 / 2,476,812 | solved columns | proved |
| nand2 | 4 | 4 | 1,920 | 0 | 5/12 | 6,310 | 2 | 3 | 258,374 / 41,618,137 | solved columns | proved |
| mirror_ab | 4 | 4 | 1,920 | 0 | 4/7 | 4,900 | 2 | 3 | 23,727 / 32,500,483 | solved columns | proved |
| facing | 4 | 4 | 1,920 | 0 | 6/9 | 7,370 | 2 | 2 | 1,888 / 5,337,484 | solved columns | proved |
| buffer | 4 | 5 | 2,400 | 0 | 10/16 | 9,655 | 2 | 11 | 255,085 / 84,868,444 | solved columns | not proved |
| pass_pair | 3 | 4 | 1,920 | 0 | 5/10 | 4,975 | 2 | 13 | 3,042 / 82,519,258 | solved columns | not proved |
| tg_pair | 3 | 5 | 2,400 | 0 | 5/10 | 4,890 | 2 | 10 | 1,888 / 105,996,502 | solved columns | not proved |
| nand3 | 5 | 8 | 3,840 | 0 | 6/16 | 15,205 | 2 | 13 | 1,209,657 / 198,790,343 | solved columns | not proved |
| aoi21 | 5 | 7 | 3,360 | 0 | 15/30 | 13,930 | 2 | 7 | 1,476,782 / 150,681,791 | fixed grid | proved |

The goals of routed sites with no Metal2 are met by nand2 (4) and by the inverter (3, the kit's
sg13g2_inv_1). crmux2_pt_1 routes at 8 sites against a goal of 6 (9 on the fixed grid before), and
its area of 14.515 um2 meets its goal of 18.144 um2. creinvn_2 is routed by the fixed grid at 10
sites with 6 Metal2 lines against a goal of 8, as before: every one of its 160 placements is an F-29
wall, and the solved columns' attempts with Metal2 are undecided at 12 sites. nand3 routes at 8 sites
against a goal of 5 and aoi21 at 7 (the fixed grid's) against 5: the solved columns' attempts at
narrower widths end undecided within their limits (F-32). facing and pass_pair route one site
narrower than on the fixed grid, at 4.

`make route-attempts` in the same tree recorded the cells and the case that do not route:

| cell or case | outcome |
|---|---|
| crmux2_cmos_1 | no routing on solved columns in 4 attempts, and none on the fixed grid in 3 attempts at 8 to 12 sites; exit 2 in 162 s |
| crmux2_tg_1 | no routing on solved columns in 1 attempt (its one placement is an F-29 wall, and the attempt with Metal2 at 12 sites is undecided), and none on the fixed grid in 7 attempts; exit 2 in 193 s |
| tests/cases/tg_select.cdl | no routing on solved columns in 4 attempts at 4 and 5 sites, and none on the fixed grid in 7; exit 2 in 240 s |
| crfa14_1 | refused before routing: its 0.15 um fingers are dog bones that the column model does not route (F-14) |

The wire length is the sum of length less width over the plan's Metal1 shapes, with contact runs,
rail straps, poly contact pads and Via1 landings included. A Metal2 line is a straight run of Metal2
on one column or along one track. The kit's cells use no Metal2 (sg13g2_mux2_1, sg13g2_einvn_2,
sg13g2_xor2_1 and sg13g2_mux4_1 carry no Via1 or Metal2), so every Metal2 line above is one more
than the kit draws. "Contacts taken of offered" counts the diffusion contacts drawn against the
PCell positions of every stripe, series nodes included. "Shortest" is proved where the last descent
toward shorter wiring ended unsat within its limit.
