* mirror_pmos: two nMOS and three pMOS, so the pMOS row carries the mirror exclusion

.SUBCKT mirror_pmos A B C Y VDD VSS
MN0 Y A n1 VSS sg13_lv_nmos w=0.60u l=0.13u
MN1 n1 B VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MP2 Y C VDD VDD sg13_lv_pmos w=0.94u l=0.13u
MP0 p1 A VDD VDD sg13_lv_pmos w=0.94u l=0.13u
MP1 Y B p1 VDD sg13_lv_pmos w=0.94u l=0.13u
.ENDS
