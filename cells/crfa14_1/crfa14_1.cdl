* crfa14_1: SUM = A ^ B ^ CIN, COUT = A.B + CIN.(A ^ B)

.SUBCKT crfa14_1 A B CIN SUM COUT VDD VSS
*.PININFO A:I B:I CIN:I SUM:O COUT:O VDD:B VSS:B
MP0 H B A VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
MP1 H A B VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
MN0 H A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MP2 HB H VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
MN1 HB H VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MP3 SUMB CIN HB VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
MP4 SUMB HB CIN VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
MN2 SUMB HB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MP5 SUM SUMB VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
MN3 SUM SUMB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN4 COUT H CIN VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP6 COUT HB CIN VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN5 COUT HB A VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP7 COUT H A VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
