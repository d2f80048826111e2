* facing: in both gate columns an nMOS gate of A faces a pMOS gate of B

.SUBCKT facing A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MP0 Y B VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=2
.ENDS
