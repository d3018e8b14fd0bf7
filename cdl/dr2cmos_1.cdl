* dr2cmos_1, written by ibcel::views from cells/dr2cmos.tcl
.SUBCKT dr2cmos_1 A A_N CLK Q VDD VSS
MNL1 S_N R_N SX VSS sg13_lv_nmos W=0.3u L=0.13u
MN1 SX A TAIL VSS sg13_lv_nmos W=0.3u L=0.13u
MNF TAIL CLK VSS VSS sg13_lv_nmos W=0.6u L=0.13u
MN2 TAIL A_N RX VSS sg13_lv_nmos W=0.3u L=0.13u
MNL2 RX S_N R_N VSS sg13_lv_nmos W=0.3u L=0.13u
MPL1 VDD R_N S_N VDD sg13_lv_pmos W=0.3u L=0.13u
MPC1 S_N CLK VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MPC3 VDD CLK SX VDD sg13_lv_pmos W=0.3u L=0.13u
MPC4 RX CLK VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MPC2 VDD CLK R_N VDD sg13_lv_pmos W=0.3u L=0.13u
MPL2 R_N S_N VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MNS1 LATCH S_N STACK VSS sg13_lv_nmos W=0.3u L=0.13u
MNS2 STACK LATCH_N VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MNS3 VSS LATCH STACK_N VSS sg13_lv_nmos W=0.3u L=0.13u
MNS4 STACK_N R_N LATCH_N VSS sg13_lv_nmos W=0.3u L=0.13u
MPS1 VDD S_N LATCH VDD sg13_lv_pmos W=0.3u L=0.13u
MPS2 LATCH LATCH_N VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MPS3 VDD LATCH LATCH_N VDD sg13_lv_pmos W=0.3u L=0.13u
MPS4 LATCH_N R_N VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MNO VSS LATCH_N Q VSS sg13_lv_nmos W=0.74u L=0.13u
MPO VDD LATCH_N Q VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS
