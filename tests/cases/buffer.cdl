* buffer: two inverters in a chain, the sizes of crmux2_pt_1's output stage

.SUBCKT buffer X Y VDD VSS
*.PININFO X:I Y:O VDD:B VSS:B
MN1 XB X VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 XB X VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MN2 Y XB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP2 Y XB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
