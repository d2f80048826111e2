* two_outputs: two inverters whose outputs X and Y are joined only by diffusion; the tests give their
* placements, with X and Y in the same order in both rows or crossed (design review F-29)

.SUBCKT two_outputs A B X Y VDD VSS
*.PININFO A:I B:I X:O Y:O VDD:B VSS:B
MN1 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN2 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP1 X A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
