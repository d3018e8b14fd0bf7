* inv_1, written by ibcel::views from cells/inv.tcl
.SUBCKT inv_1 A Y VDD VSS
MN1 VSS A Y VSS sg13_lv_nmos W=0.74u L=0.13u
MP1 VDD A Y VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS
