* columns: single-finger nMOS devices for the device rules between solved columns. MN1 and MN2 are in
* series on n1, which has no other terminal and so takes no contact; MN3 shares Y with MN2; MN4, a
* 420 nm finger, shares Z with the 740 nm MN3. The tests place them in pairs.

.SUBCKT columns A B C D Y Z VDD VSS
*.PININFO A:I B:I C:I D:I Y:O Z:O VDD:B VSS:B
MN1 VSS A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN2 n1 B Y VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN3 Y C Z VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN4 Z D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
