* mirror_ab: two nMOS that share n1, listed in the order MA, MB

.SUBCKT mirror_ab A B Y VDD VSS
MA Y A n1 VSS sg13_lv_nmos w=0.60u l=0.13u
MB n1 B VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=0.94u l=0.13u
.ENDS
