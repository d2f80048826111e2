.SUBCKT cdl_missing_w A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=0.94u l=0.13u
.ENDS
