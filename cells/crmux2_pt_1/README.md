# crmux2_pt_1

Pass-transistor 2:1 multiplexer: Y = D1 while S is high and Y = D0 while S is low. The pass pair
is the 2-transistor multiplexer of the untitled paper on an 8-transistor full adder made of two 3T
XNOR gates and a 2T multiplexer (section 2, "MUX Working"), in which the pMOS passes its input
while the select is low and the nMOS while it is high. Two inverters restore its output. The
kit's counterpart is sg13g2_mux2_1.

| pin | direction | function |
|---|---|---|
| D0 | input | data, selected when S = 0, reaches a pass device directly |
| D1 | input | data, selected when S = 1, reaches a pass device directly |
| S | input | select |
| Y | output | S ? D1 : D0 |
| VDD, VSS | supply | rails |

## Circuit

An nMOS with gate S (MN0) passes D1 onto the node X, and a pMOS with gate S (MP0) passes D0 onto
X. The restoring inverter (MN1, MP1) turns X into XB, and the output inverter (MN2, MP2) turns XB
into Y. The cell has no keeper.

X swings only part of the rail. The nMOS passes a high only up to VDD less its threshold, raised
by the body effect, and the pMOS passes a low only down to about its threshold. The restoring
inverter must still switch cleanly between those two levels, and the output inverter then gives
Y at full rails. While X sits at one of its weak levels, both devices of the restoring inverter
conduct a little, so the states S = 0 with D0 = 0 and S = 1 with D1 = 1 draw a static current.

| device | role | w (um) | reason |
|---|---|---|---|
| MN0 | pass device for D1 | 0.74 | the widest single nMOS finger, for the lowest resistance in series with the driver of D1 |
| MP0 | pass device for D0 | 1.12 | the widest single pMOS finger, for the same reason on D0 |
| MN1, MP1 | restoring inverter | 0.42, 0.64 | small, so that X has a light load. The ratio puts its switching point near the middle of the swing of X |
| MN2, MP2 | output inverter | 0.74, 1.12 | the drive of sg13g2_inv_1 and of the output stage of sg13g2_mux2_1 |

Every device has the minimum length of 0.13 um and one finger. The 10-site area goal (the
18.144 um2 of sg13g2_mux2_1) leaves room for 8 contact columns in each row, so no device is
folded. D0 and D1 reach the pass devices directly, so the resistance of their driver is part of
the delay, which a Liberty table made with an ideal ramp cannot show.

## Levels before layout

`build/venv/bin/python study/adder/truth.py --cell crmux2_pt_1` runs benches/mux2_pt_truth.sp on the schematic
at both corners. The inputs are straight 50 ps ramps from ideal sources, each vector lasts 2 ns,
and Y drives 5 fF. The walk enters every one of the 8 vectors from each of the other seven, and
the levels are read at the end of each vector. The table gives the worst level of each node over
all arrivals, that is the one farthest from the rail that its logic value names.

| S D1 D0 | Y, tt (V) | X, tt (V) | XB, tt (V) | Y, ss (V) | X, ss (V) | XB, ss (V) |
|---|---|---|---|---|---|---|
| 0 0 0 | 0.000 | 0.424 | 1.196 | 0.000 | 0.407 | 1.073 |
| 0 0 1 | 1.200 | 1.200 | 0.000 | 1.080 | 1.080 | 0.000 |
| 0 1 0 | 0.000 | 0.424 | 1.195 | 0.000 | 0.407 | 1.073 |
| 0 1 1 | 1.200 | 1.200 | 0.000 | 1.080 | 1.080 | 0.000 |
| 1 0 0 | 0.000 | 0.000 | 1.200 | 0.000 | 0.000 | 1.080 |
| 1 0 1 | 0.000 | 0.000 | 1.200 | 0.000 | 0.000 | 1.080 |
| 1 1 0 | 1.200 | 0.780 | 0.005 | 1.080 | 0.668 | 0.010 |
| 1 1 1 | 1.200 | 0.781 | 0.005 | 1.080 | 0.669 | 0.010 |

The corners are tt (1.2 V, 25 C) and ss (1.08 V, 125 C). At ss X stays between 0.407 V and
0.668 V in the states where it is passed weakly, yet XB comes within 10 mV of its rails and Y
reaches its rails, so every vector passes at both corners. The limit is 10 % of VDD from the
expected rail. A keeper is allowed only with its reason in the datasheet. These levels are those
of tt and ss only. At ss and 1.08 V the same walk fails at 25 C and at -40 C (run with those two
corners on a working copy on 2026-12-24), and whether the cell needs a keeper is left to the
select-path study.

## Layout

The layout is drawn from crgen's routed plan alone (build/plan/routed/crmux2_pt_1.json, `make
CELL=crmux2_pt_1 gds`), so a fault planted in the CDL reaches it. The least placement width is
6 sites, and neither of its first two placements routes there with two access points on every pin.
crgen routes the second placement on solved columns at 10, 9 and then 8 sites, and at 7 sites
none of the eight placements tried routes within its rlimit. The cell is 8 sites wide (3.84 x
3.78 um, 14.515 um2 against 18.144 um2 for sg13g2_mux2_1) and is routed on Metal1 alone, with the
pass pair apart from the two inverters, which share their rail stripe:

| row | left to right |
|---|---|
| nMOS | D1, S, X, break, XB, X, VSS, XB, Y |
| pMOS | D0, S, X, break, XB, X, VDD, XB, Y |

Each pin covers at least two pin grid points at which the technology LEF's Via1 fits clear of the
other nets:

| pin | x (um) | y (um) |
|---|---|---|
| D0 | 0.48 | 2.52, 2.94 |
| D1 | 0.48 | 0.84, 1.26 |
| S | 1.44 | 2.10, 2.52 |
| Y | 2.88 | 1.26, 1.68, 2.10, 2.52 |

The plan and figures are from `make build/plan/routed/crmux2_pt_1.json` on 2026-12-24, and the pin
shapes are in cells/crmux2_pt_1/crmux2_pt_1.lef. The faults d0_d1_swapped_crmux2_pt_1 and
select_inverted_crmux2_pt_1 are planted in the CDL by signoff, and crgen places and routes each copy
again. In a signoff run of the drawn checks, logic, goals and rebuilt on 2026-12-24, on this layout,
the cell passed drc, lvs, pex, lef, original, abutment, logic at tt and ss, rebuilt and its area
goal. Its Liberty, specify block and mismatch bench are not built yet.
