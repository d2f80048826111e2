* output_to_gate: two_outputs with X also driving the gate of a third inverter, so that poly may carry X
* across the rows (design review F-29)

.SUBCKT output_to_gate A B X Y Z VDD VSS
*.PININFO A:I B:I X:O Y:O Z:O VDD:B VSS:B
MN1 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN2 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN3 Z X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP1 X A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP3 Z X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
