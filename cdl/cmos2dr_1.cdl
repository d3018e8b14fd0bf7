* cmos2dr_1, written by ibcel::views from cells/cmos2dr.tcl
.SUBCKT cmos2dr_1 A Y Y_N VDD VSS
MN2 Y X VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MN1 VSS A X VSS sg13_lv_nmos W=0.3u L=0.13u
MNG X HI Y_N VSS sg13_lv_nmos W=0.3u L=0.13u
MP2 Y X VDD VDD sg13_lv_pmos W=0.5u L=0.13u
MP1 VDD A X VDD sg13_lv_pmos W=0.5u L=0.13u
MPG X LO Y_N VDD sg13_lv_pmos W=0.5u L=0.13u
MNT VSS HI LO VSS sg13_lv_nmos W=0.3u L=0.13u
MPT HI LO VDD VDD sg13_lv_pmos W=0.3u L=0.13u
.ENDS
