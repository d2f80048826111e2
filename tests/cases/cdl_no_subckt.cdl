* a device with no .SUBCKT around it
MN0 Y A VSS VSS sg13_lv_nmos w=0.60u l=0.13u
