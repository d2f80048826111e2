* pocket: MP1 and MP2 put X's pMOS stripe between two stripes of Y, which only diffusion joins, and X has a
* stripe in the nMOS row and drives the inverter MN2/MP3; the tests give its placements (design review F-29)

.SUBCKT pocket A B C X Y Z VDD VSS
*.PININFO A:I B:I C:I X:O Y:O Z:O VDD:B VSS:B
MP1 Y A X VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP2 X B Y VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN1 X C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN2 Z X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP3 Z X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
