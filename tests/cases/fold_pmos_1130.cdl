* fold_pmos_1130: 1130 nm is just past the pMOS finger limit and has no finger count on the 10 nm grid

.SUBCKT fold_pmos_1130 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.13u l=0.13u
.ENDS
