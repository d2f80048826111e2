* aoi21: Y = !(A1 & A2 | B1)

.SUBCKT aoi21 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MN0 Y A1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1 n1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN2 Y B1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 n2 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1 n2 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP2 Y B1 n2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
