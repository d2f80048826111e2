.SUBCKT cdl_unknown_model A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.60u l=0.45u
MP0 Y A VDD VDD sg13_lv_pmos w=0.94u l=0.13u
.ENDS
