.SUBCKT cdl_finger_narrow A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=2
MP0 Y A VDD VDD sg13_lv_pmos w=0.94u l=0.13u
.ENDS
