* cdl_continued: continuation lines, comments between them, upper-case keys and lengths in metres

.subckt cdl_continued A Y
+ VDD VSS
MN0 Y A VSS VSS
* the parameters follow on continuation lines
+ sg13_lv_nmos W=6e-7
+ L=1.3E-7 NG=1
mp0 Y A VDD VDD sg13_lv_pmos w=940n l=130n
.ends cdl_continued
