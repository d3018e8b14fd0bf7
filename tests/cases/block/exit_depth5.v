// LLDDL, its exit LDCML at depth 5
module block (CLK, VBIAS, D, Q);
  input CLK;
  input VBIAS;
  input [0:0] D;
  output [0:0] Q;
  wire clk_sense, clk_root, clk_dcml;
  inv_1 sense_clock (.A(CLK), .Y(clk_sense));
  inv_1 dcml_clock_root (.A(CLK), .Y(clk_root));
  inv_1 dcml_clock_leaf (.A(clk_root), .Y(clk_dcml));

  wire lane0_0, lane0_0_n, lane0_1, lane0_1_n, lane0_2, lane0_2_n, lane0_3, lane0_3_n, lane0_4, lane0_4_n, lane0_5, lane0_5_n;
  cmos2dr_1 lane0_entry (.A(D[0]), .Y(lane0_0), .Y_N(lane0_0_n));
  ldcml_buf_1 lane0_stage1 (.A(lane0_0), .A_N(lane0_0_n), .CLK(clk_dcml), .VBIAS(VBIAS), .Y(lane0_1), .Y_N(lane0_1_n));
  ldcml_buf_1 lane0_stage2 (.A(lane0_1), .A_N(lane0_1_n), .CLK(clk_dcml), .VBIAS(VBIAS), .Y(lane0_2), .Y_N(lane0_2_n));
  dcml_buf_1 lane0_stage3 (.A(lane0_2), .A_N(lane0_2_n), .CLK(clk_dcml), .VBIAS(VBIAS), .Y(lane0_3), .Y_N(lane0_3_n));
  dcml_buf_1 lane0_stage4 (.A(lane0_3), .A_N(lane0_3_n), .CLK(clk_dcml), .VBIAS(VBIAS), .Y(lane0_4), .Y_N(lane0_4_n));
  ldcml_buf_1 lane0_stage5 (.A(lane0_4), .A_N(lane0_4_n), .CLK(clk_dcml), .VBIAS(VBIAS), .Y(lane0_5), .Y_N(lane0_5_n));
  dr2cmos_1 lane0_exit (.A(lane0_5), .A_N(lane0_5_n), .CLK(clk_sense), .Q(Q[0]));
endmodule
