* chain7: a stack of seven nMOS from VSS to Y, listed so that no two CDL neighbours share a net

.SUBCKT chain7 A B C D E F G Y VDD VSS
MN0 n1 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN1 n3 C n2 VSS sg13_lv_nmos w=0.50u l=0.13u
MN2 n5 E n4 VSS sg13_lv_nmos w=0.50u l=0.13u
MN3 Y G n6 VSS sg13_lv_nmos w=0.50u l=0.13u
MN4 n2 B n1 VSS sg13_lv_nmos w=0.50u l=0.13u
MN5 n4 D n3 VSS sg13_lv_nmos w=0.50u l=0.13u
MN6 n6 F n5 VSS sg13_lv_nmos w=0.50u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=0.50u l=0.13u
.ENDS
