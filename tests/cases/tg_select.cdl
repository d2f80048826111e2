* tg_select: the select stage of a transmission-gate mux alone, two transmission gates onto one output.
* Each gate column faces S with SB, so each needs two poly contacts, one above the other, and A, Y and
* B each join the rows beside those columns. On today's grid crgen routes it at neither 4 nor 5 sites:
* every attempt is proved unroutable (design review F-31). route-attempts records it with --wider 1.

.SUBCKT tg_select A B S SB Y VDD VSS
*.PININFO A:I B:I S:I SB:I Y:O VDD:B VSS:B
MN0 Y SB A VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 Y S A VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN1 Y S B VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP1 Y SB B VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
