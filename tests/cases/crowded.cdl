* crowded: a pass pair whose two gates are separate ports, so five ports each need two access points.
* It routes at neither its 3-site optimum nor 4 sites, on Metal1 or with Metal2, in the solved columns
* or on the fixed grid, and stands for a cell that does not route (exit 2, no plan).

.SUBCKT crowded D0 D1 S T X VDD VSS
*.PININFO D0:I D1:I S:I T:I X:O VDD:B VSS:B
MN0 X S D1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 X T D0 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
