# crfa14_1

One-bit full adder of 14 transistors, after "A New Low Power Single Bit Full Adder Design with 14
Transistors using Novel 3 Transistors XOR Gate" (section II, Fig. 4). SUM = A ^ B ^ CIN and
COUT = A.B + CIN.(A ^ B). Two XOR/XNOR cells make SUM and a transmission-gate multiplexer makes
COUT. The kit has no full adder, and the area goal is that of two sg13g2_xor2_1 and one
sg13g2_mux2_1 (47.174 um2, 26 sites).

| pin | direction | function |
|---|---|---|
| A | input | addend, reaches the first XOR and the COUT multiplexer directly |
| B | input | addend, reaches the first XOR directly |
| CIN | input | carry in, reaches the second XOR and the COUT multiplexer directly |
| SUM | output | A ^ B ^ CIN, driven by an inverter |
| COUT | output | A.B + CIN.(A ^ B), taken straight from the transmission gates |
| VDD, VSS | supply | rails |

## Circuit

Each XOR/XNOR cell is the paper's 3-transistor XOR followed by an inverter. With inputs a and b,
P1 (gate b) passes a onto the XOR node, P2 (gate a) passes b onto it, and N1 (gate a) pulls it to
VSS. The inverter gives the XNOR.

| cell | a | b | P1 | P2 | N1 | XOR node | inverter | XNOR |
|---|---|---|---|---|---|---|---|---|
| first | A | B | MP0 | MP1 | MN0 | H | MP2, MN1 | HB |
| second | HB | CIN | MP3 | MP4 | MN2 | SUMB | MP5, MN3 | SUM |

SUM is therefore HB xnor CIN, which is A ^ B ^ CIN, as in equation (3) of the paper. The
second cell takes HB on the a side because HB comes from an inverter and can supply the current
of its P1 against its N1 (HB = 1, CIN = 0). CIN may come from the unrestored COUT of the bit
below, and it only passes through P2 while N1 is off.

COUT = A.HB + CIN.H, equation (4) of the paper, comes from two transmission gates. MN4 (gate H)
and MP6 (gate HB) pass CIN while H is high, and MN5 (gate HB) and MP7 (gate H) pass A while H is
low. COUT is taken straight from them, as in the paper, so it has no restoring stage.

The gate assignment of the 3-transistor XOR gives the devices that the paper's text in section II
names for each of the four input cases.

| A | B | P1 (gate B, passes A) | P2 (gate A, passes B) | N1 (gate A) | H |
|---|---|---|---|---|---|
| 0 | 0 | on, passes 0 | on, passes 0 | off | weak low, passed by pMOS only |
| 0 | 1 | off | on, passes 1 | off | high |
| 1 | 0 | on, passes 1 | off | on | high, while P1 outweighs N1 |
| 1 | 1 | off | off | on | low |

With A = 1 and B = 0, P1 and N1 conduct together and draw a static current from the driver of A.
The second cell does the same through MP2 when HB = 1 and CIN = 0. Both inverters also conduct a
little while their input sits at the weak low. These states will show in the leakage figures.

## Sizing

| device | role | w (um) | fingers | reason |
|---|---|---|---|---|
| MP0, MP1, MP3, MP4 | P1 and P2 of both cells | 2.24 | 2 | The paper makes them wide (4 um against 0.5 um for N1) so that P1 outweighs N1 and the XOR node charges quickly. Two fingers of the widest pMOS finger give about 15 times the width of N1. |
| MN0, MN2 | N1 of both cells | 0.15 | 1 | The narrowest device, because it must lose against P1. It keeps the minimum length, because it alone discharges the XOR node when a and b are both high, and a longer N1 would slow that edge. |
| MP2, MP5 | inverter pMOS | 2.24 | 2 | The input of each inverter has a weak low near a third of VDD. A wide pMOS against a narrow nMOS raises the switching point, so that HB and SUM rise quickly and fully from that level. |
| MN1, MN3 | inverter nMOS | 0.30 | 1 | Narrow for the same reason. The weak high of the XOR node is about 94 % of VDD, so the pMOS is nearly off and this nMOS pulls down almost unopposed, nearly as strongly as the two-high 0.74 um stack of sg13g2_xor2_1. |
| MN4, MN5 | nMOS of the COUT gates | 0.74 | 1 | The widest single nMOS finger, because these gates are the only drive of COUT. The paper uses 1.0 um. |
| MP6, MP7 | pMOS of the COUT gates | 1.12 | 1 | The widest single pMOS finger, for the same reason. The paper uses 2.5 um. |

Every device has the minimum length of 0.13 um. The cell has 14 pMOS and 6 nMOS fingers.

SUM is rated for light loads only, such as the 5 fF of the truth bench. Its pull-down is the
0.30 um MN3, driven from the ratioed node SUMB, and into 300 fF at ss it does not settle within a
10 ns vector (the same walk with 10 ns vectors, run on a working copy on 2026-12-24).

## Levels before layout

`build/venv/bin/python study/adder/truth.py` runs benches/fa14_truth.sp on the schematic at both corners. The
inputs are straight 50 ps ramps from ideal sources, each vector lasts 2 ns, and SUM and COUT
each drive 5 fF. The walk enters every one of the 8 vectors from each of the other seven, because
the level of a pass node depends on the vector before, and the levels are read at the end of each
vector. The table gives the worst level of each output over all arrivals.

| A B CIN | SUM, tt (V) | COUT, tt (V) | SUM, ss (V) | COUT, ss (V) |
|---|---|---|---|---|
| 0 0 0 | 0.000 | 0.000 | 0.000 | 0.000 |
| 0 0 1 | 1.200 | 0.001 | 1.080 | 0.001 |
| 0 1 0 | 1.200 | 0.000 | 1.079 | 0.000 |
| 0 1 1 | 0.000 | 1.200 | 0.000 | 1.080 |
| 1 0 0 | 1.200 | 0.000 | 1.079 | 0.000 |
| 1 0 1 | 0.000 | 1.200 | 0.000 | 1.080 |
| 1 1 0 | 0.000 | 1.200 | 0.000 | 1.080 |
| 1 1 1 | 1.200 | 1.200 | 1.080 | 1.080 |

The corners are tt (1.2 V, 25 C) and ss (1.08 V, 125 C). Every vector passes at both corners,
where the limit is 10 % of VDD from the expected rail. At ss and 1.08 V the same walk fails at
25 C and at -40 C, because the weak low of H rises as the temperature falls and SUM settles late
(the walk run with those two corners on a working copy on 2026-12-24).

## The XOR node H

The same run prints the level of H at the end of each vector. The low below is the highest level
of H where A = B, and the high is the lowest level where A differs from B. The paper's Table I
gives its XOR output at 3.3 V in a 0.35 um process. Those figures are context only and never a
pass mark.

| level of H | tt, 1.2 V | ss, 1.08 V | paper's Table I, 3.3 V |
|---|---|---|---|
| highest low (V) | 0.409 | 0.379 | 0.42 |
| lowest high (V) | 1.127 | 1.021 | 2.402 |

The weak low comes from A = B = 0, where only the pMOS pass devices pull H down, and it is about a
third of VDD here against an eighth in the paper, because a pMOS passing a low stops near its
threshold whatever the supply. H is still falling slowly at the end of each vector, so this level
depends on the 2 ns step of the bench. The weak high comes from A = 1 and B = 0, where P1 works
against N1. It is about 94 % of VDD here against 73 % in the paper, because N1 is much weaker beside P1.
