.SUBCKT cdl_garbled A Y VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=0.94u l=0.13u
MN0 Y A VSS
.ENDS
