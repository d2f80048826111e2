# creinvn_2

Tri-state inverter: Z = !A while TE_B is low, and Z floats while TE_B is high. The kit's
counterpart is sg13g2_einvn_2.

| pin | direction | function |
|---|---|---|
| A | input | data |
| TE_B | input | enable, active low |
| Z | output (three-state) | !A when TE_B = 0, high impedance when TE_B = 1 |
| VDD, VSS | supply | rails |

## Circuit

An inverter (MN0, MP0) makes TE from TE_B. The output stack is a clocked inverter, with the data
pair MN1 and MP2 next to Z and the enable pair MN2 (gate TE) and MP1 (gate TE_B) next to the
rails. Every stack device has two fingers.

| device | role | w (um) | fingers |
|---|---|---|---|
| MN0, MP0 | TE inverter | 0.60, 0.94 | 1 |
| MN1, MP2 | data pair | 1.20, 1.88 | 2 |
| MN2, MP1 | enable pair | 1.20, 1.88 | 2 |

## Sizing

The finger widths were fixed for the plan written directly before crgen (tests/cases/creinvn_2.plan.json).
There the fingers of the enable pair were placed one on each side of the data pair, so Z was a
single column in the middle and each stack node (n1, n2) was joined under the nMOS row or over the
pMOS row on Metal1. Those two wires, kept 0.22 um from the rails (M1.e, because they run more than
1 um beside the 0.44 um rail), and the NWell spacing of the nMOS (NW.d) left 0.60 um for an nMOS
finger and 0.94 um for a pMOS finger. The TE inverter uses the same finger widths. crgen places
each two-finger device as one unit and keeps these widths. Its rows take fingers up to 0.74 um
(nMOS) and 1.12 um (pMOS); wider fingers for creinvn_2 are not tried yet.

The stack is therefore about 19 % narrower (nMOS) and 16 % narrower (pMOS) than the kit's
sg13g2_einvn_2 (1.48 and 2.24 um). crgen routes it in 10 sites, one more than the kit cell.

| figure | creinvn_2 | sg13g2_einvn_2 |
|---|---|---|
| area (um2) | 18.144 | 16.330 |
| A to Z fall, tt (ps) | 52.7 | 46.8 |
| A to Z rise, tt (ps) | 63.3 | 57.8 |
| A to Z fall, ss (ps) | 78.9 | 68.6 |
| A to Z rise, ss (ps) | 93.3 | 84.7 |

The area is that of the shipped 10-site layout, as signoff measured it (a signoff run of the drawn
checks, logic, goals and rebuilt, 2026-12-24). The delays were measured on the earlier 9-site layout
and are not yet repeated on this one. They are from `make study-einvn`, run on 2026-12-23
(benches/cmp_einvn_2.sp): both cells are extracted by `signoff extract`, enabled, loaded with 10 fF
and driven by a 60 ps straight ramp, with the delay taken at 50 %. These are one bench's figures,
before characterisation. The same bench, run for the kit's cell at the first point of the kit's own
Liberty table (31 ps ramp, 5.56 fF), gave 38.7 ps rise and 30.8 ps fall against the table's 27.6 and
24.1 ps, so the bench and the kit's Liberty differ by up to 40 % at that point. The comparison
between the two cells in one bench is not affected, but the absolute values are not yet confirmed by
a second method (a pending row).

## Layout

crgen draws the cell from its CDL (build/plan/routed/creinvn_2.json). The placement optimum is
8 sites with two breaks, as CP-SAT proves. No placement of 8 or 9 sites routes with two access
points on every pin (design review F-28), and the whole-cell router routes at 10 sites (4.80 um,
18.144 um2, against 16.330 um2 for sg13g2_einvn_2, so the cell is over its area goal). It uses six
Metal2 lines with Via1 where Metal1 cannot finish, which the kit's own cell does not (figures and
the run in doc/solver.md). A, TE_B and Z each cover at least two pin grid points at which the
technology LEF's Via1 fits clear of the other nets; the plan lists them under each pin.

The plan written directly before crgen routed, 7 sites wide, stays in
tests/cases/creinvn_2.plan.json as the drawing backend's test case only. It used poly straps under
the nMOS row and over the pMOS row, which crgen's grid does not have.
