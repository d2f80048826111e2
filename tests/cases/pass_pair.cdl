* pass_pair: crmux2_pt_1's pass devices alone; D0 and D1 take their pins on their own stripes

.SUBCKT pass_pair D0 D1 S X VDD VSS
*.PININFO D0:I D1:I S:I X:O VDD:B VSS:B
MN0 X S D1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 X S D0 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
