* crmux2_pt_1: Y = S ? D1 : D0

.SUBCKT crmux2_pt_1 D0 D1 S Y VDD VSS
*.PININFO D0:I D1:I S:I Y:O VDD:B VSS:B
MN0 X S D1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 X S D0 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN1 XB X VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 XB X VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MN2 Y XB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP2 Y XB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
