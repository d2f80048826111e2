* creinvn_2: Z = !A, high impedance while TE_B is high

.SUBCKT creinvn_2 A TE_B Z VDD VSS
*.PININFO A:I TE_B:I Z:O VDD:B VSS:B
MN0 TE TE_B VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MP0 TE TE_B VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1
MN2 n1 TE VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN1 Z A n1 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MP1 n2 TE_B VDD VDD sg13_lv_pmos w=1.88u l=0.13u ng=2
MP2 Z A n2 VDD sg13_lv_pmos w=1.88u l=0.13u ng=2
.ENDS
