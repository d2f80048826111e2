* no_sharing: two inverters on separate supplies, Y = !A from VDD and VSS, Z = !B from P and N
* No two devices of a row have a source or drain net in common, so every legal row needs a break.

.SUBCKT no_sharing A B Y Z P N VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN1 Z B N VSS sg13_lv_nmos w=0.60u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=0.94u l=0.13u
MP1 Z B P VDD sg13_lv_pmos w=0.94u l=0.13u
.ENDS
