# crmux2_tg_1

Transmission-gate 2:1 multiplexer: Y = D1 while S is high and Y = D0 while S is low. The kit's
counterpart is sg13g2_mux2_1.

| pin | direction | function |
|---|---|---|
| D0 | input | data, selected when S = 0 |
| D1 | input | data, selected when S = 1 |
| S | input | select |
| Y | output | S ? D1 : D0 |
| VDD, VSS | supply | rails |

## Circuit

Three inverters make SB from S (MN0, MP0), D0B from D0 (MN1, MP1) and D1B from D1 (MN2, MP2). Two
transmission gates drive the node YB. The first (MN3 with gate SB, MP3 with gate S) passes D0B
while S is low, and the second (MN4 with gate S, MP4 with gate SB) passes D1B while S is high. The
output inverter (MN5, MP5) gives Y = !YB. Every data input therefore meets a gate, not a pass
device, and YB is always driven at full swing through a gate that conducts both levels.

| device | role | w (um) | reason |
|---|---|---|---|
| MN0, MP0 | S inverter | 0.55, 0.84 | the select inverter of sg13g2_mux2_1, so that the select paths of the two cells compare like with like |
| MN1, MP1, MN2, MP2 | data inverters | 0.74, 1.12 | each drives YB in series with a transmission gate, so it takes the widest single fingers. The input load (1.86 um of gate) is close to that of A0 in sg13g2_mux2_1 (1.74 um) |
| MN3, MP3, MN4, MP4 | transmission gates | 0.74, 1.12 | the widest single fingers, so that the gate adds as little resistance as the row allows |
| MN5, MP5 | output inverter | 0.74, 1.12 | the drive of sg13g2_inv_1 and of the output stage of sg13g2_mux2_1 |

Every device has the minimum length of 0.13 um and one finger. The 10-site area goal (the
18.144 um2 of sg13g2_mux2_1) leaves room for 8 contact columns in each row, so no device is
folded.

## Levels before layout

`build/venv/bin/python study/adder/truth.py --cell crmux2_tg_1` runs benches/mux2_truth.sp on the schematic at
both corners. The inputs are straight 50 ps ramps from ideal sources, each vector lasts 2 ns, and
Y drives 5 fF. The walk enters every one of the 8 vectors from each of the other seven, and the
level is read at the end of each vector. The table gives the worst level of Y over all arrivals.

| corner | lowest Y where Y = 1 (V) | highest Y where Y = 0 (V) |
|---|---|---|
| tt, 1.2 V, 25 C | 1.200 | 0.000 |
| ss, 1.08 V, 125 C | 1.080 | 0.000 |

Every vector passes at both corners. The limit is 10 % of VDD from the expected rail.
