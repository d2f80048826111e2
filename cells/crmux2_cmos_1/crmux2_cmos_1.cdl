* crmux2_cmos_1: Y = S ? D1 : D0

.SUBCKT crmux2_cmos_1 D0 D1 S Y VDD VSS
*.PININFO D0:I D1:I S:I Y:O VDD:B VSS:B
MN0 SB S VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MP0 SB S VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
MN1 YB D0 n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN2 n1 SB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN3 n2 S VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN4 YB D1 n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP1 n3 D0 VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
MP2 n3 SB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
MP3 YB S n3 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
MP4 YB D1 n3 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
MN5 Y YB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP5 Y YB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
