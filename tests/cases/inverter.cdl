* inverter: one device in each row

.SUBCKT inverter A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1
.ENDS
