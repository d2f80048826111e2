.SUBCKT cdl_garbled_value A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=0.9.4u l=0.13u
.ENDS
