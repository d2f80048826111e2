# crmux2_cmos_1

Static CMOS 2:1 multiplexer: Y = D1 while S is high and Y = D0 while S is low. The kit's
counterpart is sg13g2_mux2_1, which has the same three stages.

| pin | direction | function |
|---|---|---|
| D0 | input | data, selected when S = 0 |
| D1 | input | data, selected when S = 1 |
| S | input | select |
| Y | output | S ? D1 : D0 |
| VDD, VSS | supply | rails |

## Circuit

An inverter (MN0, MP0) makes SB from S. An AOI22 gives YB = !(D0.SB + D1.S), and the output
inverter (MN5, MP5) turns YB into Y. The pull-down of the AOI22 is two series pairs, MN1 with MN2
(D0 and SB) and MN4 with MN3 (D1 and S). Its pull-up is two parallel pairs in series, MP1 and MP2
(D0 and SB) from VDD to n3, then MP3 and MP4 (S and D1) from n3 to YB. The pull-up of
sg13g2_mux2_1 is two series branches instead (S with A0, Sb with A1). In the gate order D0, SB, S,
D1 both networks here form one unbroken diffusion, and the two forms have the same worst case of
two devices in series.

| device | role | w (um) | reason |
|---|---|---|---|
| MN0, MP0 | S inverter | 0.55, 0.84 | the select inverter of sg13g2_mux2_1, so that the select paths of the two cells compare like with like |
| MN1 to MN4 | AOI22 pull-down | 0.74 | two in series, so each is the widest single nMOS finger, as in sg13g2_mux2_1 |
| MP1 to MP4 | AOI22 pull-up | 1.00 | two in series, with the widths of the pull-up of sg13g2_mux2_1 |
| MN5, MP5 | output inverter | 0.74, 1.12 | the drive of sg13g2_inv_1 and of the output stage of sg13g2_mux2_1 |

Every device has the minimum length of 0.13 um and one finger. The 10-site area goal (the
18.144 um2 of sg13g2_mux2_1) leaves room for 8 contact columns in each row, so no device is
folded.

## Levels before layout

`build/venv/bin/python study/adder/truth.py --cell crmux2_cmos_1` runs benches/mux2_truth.sp on the schematic at
both corners. The inputs are straight 50 ps ramps from ideal sources, each vector lasts 2 ns, and
Y drives 5 fF. The walk enters every one of the 8 vectors from each of the other seven, and the
level is read at the end of each vector. The table gives the worst level of Y over all arrivals.

| corner | lowest Y where Y = 1 (V) | highest Y where Y = 0 (V) |
|---|---|---|
| tt, 1.2 V, 25 C | 1.200 | 0.000 |
| ss, 1.08 V, 125 C | 1.080 | 0.000 |

Every vector passes at both corners. The limit is 10 % of VDD from the expected rail.
