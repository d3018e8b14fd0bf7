* ldcml_buf_1, written by ibcel::views from cells/ldcml_buf.tcl
.SUBCKT ldcml_buf_1 A A_N CLK VBIAS Y Y_N VDD VSS
MNB1 TAIL VBIAS FOOT VSS sg13_lv_nmos W=0.6u L=0.13u
MNF FOOT CLK VSS VSS sg13_lv_nmos W=0.15u L=0.13u
MN1 TAIL A Y_N VSS sg13_lv_nmos W=0.15u L=0.13u
MN2 Y A_N TAIL VSS sg13_lv_nmos W=0.15u L=0.13u
MP1 VDD CLK Y_N VDD sg13_lv_pmos W=0.15u L=0.13u
MP3 Y_N Y VDD VDD sg13_lv_pmos W=0.15u L=0.13u
MP4 VDD Y_N Y VDD sg13_lv_pmos W=0.15u L=0.13u
MP2 Y CLK VDD VDD sg13_lv_pmos W=0.15u L=0.13u
.ENDS
