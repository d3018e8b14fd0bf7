* dcml_buf_1, written by ibcel::views from cells/dcml_buf.tcl
.SUBCKT dcml_buf_1 A A_N CLK VBIAS Y Y_N VDD VSS
MN1 Y_N A TAIL VSS sg13_lv_nmos W=0.15u L=0.13u
MNB1 TAIL VBIAS FOOT VSS sg13_lv_nmos W=0.5u L=0.13u
MNF FOOT CLK VSS VSS sg13_lv_nmos W=0.15u L=0.13u
MN2 TAIL A_N Y VSS sg13_lv_nmos W=0.15u L=0.13u
MP1 Y_N CLK VDD VDD sg13_lv_pmos W=0.15u L=0.13u
MP2 VDD CLK Y VDD sg13_lv_pmos W=0.15u L=0.13u
.ENDS
