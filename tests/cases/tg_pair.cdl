* tg_pair: a transmission gate whose nMOS gate S faces its pMOS gate SB in one column

.SUBCKT tg_pair A S SB Y VDD VSS
*.PININFO A:I S:I SB:I Y:O VDD:B VSS:B
MN0 Y S A VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 Y SB A VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
