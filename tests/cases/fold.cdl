* fold: widths at and just past each row's finger limit

.SUBCKT fold A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 Y A VSS VSS sg13_lv_nmos w=0.75u l=0.13u
MN2 Y A VSS VSS sg13_lv_nmos w=0.76u l=0.13u
MN3 Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=1.14u l=0.13u
MP2 Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ENDS
