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
expected rail. A keeper is allowed only with its reason in the datasheet, and these levels need
none.

## Layout

The layout is drawn from crgen's routed plan alone (build/plan/routed/crmux2_pt_1.json, `make
CELL=crmux2_pt_1 gds`), so a fault planted in the CDL reaches it. The least width, 6 sites, does
not route with two access points on every pin, and 40 of the placements offered put the 0.42 um
MN1 or the 0.64 um MP1 beside a wider finger on a shared stripe, where its gate's end cap breaks
Gat.d (design review F-27), so they are not tried. The whole-cell router routes the 33rd placement
at 9 sites (4.32 x 3.78 um, 16.330 um2 against 18.144 um2 for sg13g2_mux2_1) on Metal1 alone,
with each inverter apart from the pass pair:

| row | left to right |
|---|---|
| nMOS | D1, S, X, break, VSS, X, XB, break, VSS, XB, Y |
| pMOS | D0, S, X, break, VDD, X, XB, break, VDD, XB, Y |

Each pin covers two pin grid points at which the technology LEF's Via1 fits clear of the other
nets: D0 on its pMOS stripe's contacts (x 0.96 um, y 2.52 and 2.94 um), D1 on its nMOS stripe
(y 0.84 and 1.26 um), S on a vertical line at x 0.48 um (y 2.10 and 2.52 um) and Y at (3.84, 1.68)
and (3.36, 2.94) um. The faults d0_d1_swapped_crmux2_pt_1 and select_inverted_crmux2_pt_1 are
planted in the CDL by signoff, and crgen places and routes each copy again. In the signoff run of
2026-12-23 on this layout the cell passed drc, lvs, pex, lef, original, abutment, logic at tt and
ss, and rebuilt, and its area goal. Its Liberty, specify block and mismatch bench are not built
yet.
