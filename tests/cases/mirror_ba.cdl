* mirror_ba: the devices of mirror_ab listed in the order MB, MA

.SUBCKT mirror_ba A B Y VDD VSS
MB n1 B VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MA Y A n1 VSS sg13_lv_nmos w=0.60u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=0.94u l=0.13u
.ENDS
