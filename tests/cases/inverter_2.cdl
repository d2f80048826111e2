* inverter_2: two fingers in each row, so two pairs of A's gates face each other across the rows

.SUBCKT inverter_2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
MP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ENDS
