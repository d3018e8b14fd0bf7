// pipeline, written by tclsh block/pipeline.tcl
// Lane k carries D[k] through cmos2dr_1, four DCML or LDCML stages and dr2cmos_1 to Q[k].
// Odd lanes take stage 2's outputs swapped, so Q[k] is the inverse of D[k] there.
module pipeline (CLK, VBIAS, D, Q);
  input CLK;
  input VBIAS;
  input [7:0] D;
  output [7:0] Q;

  // clock trees: each clk_sense is the port through one inv_1, each clk_dcml through two
  wire [3:0] clk_sense;
  wire clk_dcml_root;
  wire [3:0] clk_dcml;
  inv_1 dcml_clock_root (.A(CLK), .Y(clk_dcml_root));
  inv_1 dcml_clock_leaf_0 (.A(clk_dcml_root), .Y(clk_dcml[0]));
  inv_1 sense_clock_0 (.A(CLK), .Y(clk_sense[0]));
  inv_1 dcml_clock_leaf_1 (.A(clk_dcml_root), .Y(clk_dcml[1]));
  inv_1 sense_clock_1 (.A(CLK), .Y(clk_sense[1]));
  inv_1 dcml_clock_leaf_2 (.A(clk_dcml_root), .Y(clk_dcml[2]));
  inv_1 sense_clock_2 (.A(CLK), .Y(clk_sense[2]));
  inv_1 dcml_clock_leaf_3 (.A(clk_dcml_root), .Y(clk_dcml[3]));
  inv_1 sense_clock_3 (.A(CLK), .Y(clk_sense[3]));

  // lane 0: DDDL
  wire lane0_0, lane0_0_n, lane0_1, lane0_1_n, lane0_2, lane0_2_n, lane0_3, lane0_3_n, lane0_4, lane0_4_n;
  cmos2dr_1 lane0_entry (.A(D[0]), .Y(lane0_0), .Y_N(lane0_0_n));
  dcml_buf_1 lane0_stage1 (.A(lane0_0), .A_N(lane0_0_n), .CLK(clk_dcml[0]), .VBIAS(VBIAS), .Y(lane0_1), .Y_N(lane0_1_n));
  dcml_buf_1 lane0_stage2 (.A(lane0_1), .A_N(lane0_1_n), .CLK(clk_dcml[0]), .VBIAS(VBIAS), .Y(lane0_2), .Y_N(lane0_2_n));
  dcml_buf_1 lane0_stage3 (.A(lane0_2), .A_N(lane0_2_n), .CLK(clk_dcml[0]), .VBIAS(VBIAS), .Y(lane0_3), .Y_N(lane0_3_n));
  ldcml_buf_1 lane0_stage4 (.A(lane0_3), .A_N(lane0_3_n), .CLK(clk_dcml[0]), .VBIAS(VBIAS), .Y(lane0_4), .Y_N(lane0_4_n));
  dr2cmos_1 lane0_exit (.A(lane0_4), .A_N(lane0_4_n), .CLK(clk_sense[0]), .Q(Q[0]));

  // lane 1: DDDL, inverting
  wire lane1_0, lane1_0_n, lane1_1, lane1_1_n, lane1_2, lane1_2_n, lane1_3, lane1_3_n, lane1_4, lane1_4_n;
  cmos2dr_1 lane1_entry (.A(D[1]), .Y(lane1_0), .Y_N(lane1_0_n));
  dcml_buf_1 lane1_stage1 (.A(lane1_0), .A_N(lane1_0_n), .CLK(clk_dcml[0]), .VBIAS(VBIAS), .Y(lane1_1), .Y_N(lane1_1_n));
  dcml_buf_1 lane1_stage2 (.A(lane1_1), .A_N(lane1_1_n), .CLK(clk_dcml[0]), .VBIAS(VBIAS), .Y(lane1_2), .Y_N(lane1_2_n));
  dcml_buf_1 lane1_stage3 (.A(lane1_2_n), .A_N(lane1_2), .CLK(clk_dcml[0]), .VBIAS(VBIAS), .Y(lane1_3), .Y_N(lane1_3_n));
  ldcml_buf_1 lane1_stage4 (.A(lane1_3), .A_N(lane1_3_n), .CLK(clk_dcml[0]), .VBIAS(VBIAS), .Y(lane1_4), .Y_N(lane1_4_n));
  dr2cmos_1 lane1_exit (.A(lane1_4), .A_N(lane1_4_n), .CLK(clk_sense[0]), .Q(Q[1]));

  // lane 2: DLDL
  wire lane2_0, lane2_0_n, lane2_1, lane2_1_n, lane2_2, lane2_2_n, lane2_3, lane2_3_n, lane2_4, lane2_4_n;
  cmos2dr_1 lane2_entry (.A(D[2]), .Y(lane2_0), .Y_N(lane2_0_n));
  dcml_buf_1 lane2_stage1 (.A(lane2_0), .A_N(lane2_0_n), .CLK(clk_dcml[1]), .VBIAS(VBIAS), .Y(lane2_1), .Y_N(lane2_1_n));
  ldcml_buf_1 lane2_stage2 (.A(lane2_1), .A_N(lane2_1_n), .CLK(clk_dcml[1]), .VBIAS(VBIAS), .Y(lane2_2), .Y_N(lane2_2_n));
  dcml_buf_1 lane2_stage3 (.A(lane2_2), .A_N(lane2_2_n), .CLK(clk_dcml[1]), .VBIAS(VBIAS), .Y(lane2_3), .Y_N(lane2_3_n));
  ldcml_buf_1 lane2_stage4 (.A(lane2_3), .A_N(lane2_3_n), .CLK(clk_dcml[1]), .VBIAS(VBIAS), .Y(lane2_4), .Y_N(lane2_4_n));
  dr2cmos_1 lane2_exit (.A(lane2_4), .A_N(lane2_4_n), .CLK(clk_sense[1]), .Q(Q[2]));

  // lane 3: DLDL, inverting
  wire lane3_0, lane3_0_n, lane3_1, lane3_1_n, lane3_2, lane3_2_n, lane3_3, lane3_3_n, lane3_4, lane3_4_n;
  cmos2dr_1 lane3_entry (.A(D[3]), .Y(lane3_0), .Y_N(lane3_0_n));
  dcml_buf_1 lane3_stage1 (.A(lane3_0), .A_N(lane3_0_n), .CLK(clk_dcml[1]), .VBIAS(VBIAS), .Y(lane3_1), .Y_N(lane3_1_n));
  ldcml_buf_1 lane3_stage2 (.A(lane3_1), .A_N(lane3_1_n), .CLK(clk_dcml[1]), .VBIAS(VBIAS), .Y(lane3_2), .Y_N(lane3_2_n));
  dcml_buf_1 lane3_stage3 (.A(lane3_2_n), .A_N(lane3_2), .CLK(clk_dcml[1]), .VBIAS(VBIAS), .Y(lane3_3), .Y_N(lane3_3_n));
  ldcml_buf_1 lane3_stage4 (.A(lane3_3), .A_N(lane3_3_n), .CLK(clk_dcml[1]), .VBIAS(VBIAS), .Y(lane3_4), .Y_N(lane3_4_n));
  dr2cmos_1 lane3_exit (.A(lane3_4), .A_N(lane3_4_n), .CLK(clk_sense[1]), .Q(Q[3]));

  // lane 4: LDDL
  wire lane4_0, lane4_0_n, lane4_1, lane4_1_n, lane4_2, lane4_2_n, lane4_3, lane4_3_n, lane4_4, lane4_4_n;
  cmos2dr_1 lane4_entry (.A(D[4]), .Y(lane4_0), .Y_N(lane4_0_n));
  ldcml_buf_1 lane4_stage1 (.A(lane4_0), .A_N(lane4_0_n), .CLK(clk_dcml[2]), .VBIAS(VBIAS), .Y(lane4_1), .Y_N(lane4_1_n));
  dcml_buf_1 lane4_stage2 (.A(lane4_1), .A_N(lane4_1_n), .CLK(clk_dcml[2]), .VBIAS(VBIAS), .Y(lane4_2), .Y_N(lane4_2_n));
  dcml_buf_1 lane4_stage3 (.A(lane4_2), .A_N(lane4_2_n), .CLK(clk_dcml[2]), .VBIAS(VBIAS), .Y(lane4_3), .Y_N(lane4_3_n));
  ldcml_buf_1 lane4_stage4 (.A(lane4_3), .A_N(lane4_3_n), .CLK(clk_dcml[2]), .VBIAS(VBIAS), .Y(lane4_4), .Y_N(lane4_4_n));
  dr2cmos_1 lane4_exit (.A(lane4_4), .A_N(lane4_4_n), .CLK(clk_sense[2]), .Q(Q[4]));

  // lane 5: LDDL, inverting
  wire lane5_0, lane5_0_n, lane5_1, lane5_1_n, lane5_2, lane5_2_n, lane5_3, lane5_3_n, lane5_4, lane5_4_n;
  cmos2dr_1 lane5_entry (.A(D[5]), .Y(lane5_0), .Y_N(lane5_0_n));
  ldcml_buf_1 lane5_stage1 (.A(lane5_0), .A_N(lane5_0_n), .CLK(clk_dcml[2]), .VBIAS(VBIAS), .Y(lane5_1), .Y_N(lane5_1_n));
  dcml_buf_1 lane5_stage2 (.A(lane5_1), .A_N(lane5_1_n), .CLK(clk_dcml[2]), .VBIAS(VBIAS), .Y(lane5_2), .Y_N(lane5_2_n));
  dcml_buf_1 lane5_stage3 (.A(lane5_2_n), .A_N(lane5_2), .CLK(clk_dcml[2]), .VBIAS(VBIAS), .Y(lane5_3), .Y_N(lane5_3_n));
  ldcml_buf_1 lane5_stage4 (.A(lane5_3), .A_N(lane5_3_n), .CLK(clk_dcml[2]), .VBIAS(VBIAS), .Y(lane5_4), .Y_N(lane5_4_n));
  dr2cmos_1 lane5_exit (.A(lane5_4), .A_N(lane5_4_n), .CLK(clk_sense[2]), .Q(Q[5]));

  // lane 6: LLLL
  wire lane6_0, lane6_0_n, lane6_1, lane6_1_n, lane6_2, lane6_2_n, lane6_3, lane6_3_n, lane6_4, lane6_4_n;
  cmos2dr_1 lane6_entry (.A(D[6]), .Y(lane6_0), .Y_N(lane6_0_n));
  ldcml_buf_1 lane6_stage1 (.A(lane6_0), .A_N(lane6_0_n), .CLK(clk_dcml[3]), .VBIAS(VBIAS), .Y(lane6_1), .Y_N(lane6_1_n));
  ldcml_buf_1 lane6_stage2 (.A(lane6_1), .A_N(lane6_1_n), .CLK(clk_dcml[3]), .VBIAS(VBIAS), .Y(lane6_2), .Y_N(lane6_2_n));
  ldcml_buf_1 lane6_stage3 (.A(lane6_2), .A_N(lane6_2_n), .CLK(clk_dcml[3]), .VBIAS(VBIAS), .Y(lane6_3), .Y_N(lane6_3_n));
  ldcml_buf_1 lane6_stage4 (.A(lane6_3), .A_N(lane6_3_n), .CLK(clk_dcml[3]), .VBIAS(VBIAS), .Y(lane6_4), .Y_N(lane6_4_n));
  dr2cmos_1 lane6_exit (.A(lane6_4), .A_N(lane6_4_n), .CLK(clk_sense[3]), .Q(Q[6]));

  // lane 7: LLLL, inverting
  wire lane7_0, lane7_0_n, lane7_1, lane7_1_n, lane7_2, lane7_2_n, lane7_3, lane7_3_n, lane7_4, lane7_4_n;
  cmos2dr_1 lane7_entry (.A(D[7]), .Y(lane7_0), .Y_N(lane7_0_n));
  ldcml_buf_1 lane7_stage1 (.A(lane7_0), .A_N(lane7_0_n), .CLK(clk_dcml[3]), .VBIAS(VBIAS), .Y(lane7_1), .Y_N(lane7_1_n));
  ldcml_buf_1 lane7_stage2 (.A(lane7_1), .A_N(lane7_1_n), .CLK(clk_dcml[3]), .VBIAS(VBIAS), .Y(lane7_2), .Y_N(lane7_2_n));
  ldcml_buf_1 lane7_stage3 (.A(lane7_2_n), .A_N(lane7_2), .CLK(clk_dcml[3]), .VBIAS(VBIAS), .Y(lane7_3), .Y_N(lane7_3_n));
  ldcml_buf_1 lane7_stage4 (.A(lane7_3), .A_N(lane7_3_n), .CLK(clk_dcml[3]), .VBIAS(VBIAS), .Y(lane7_4), .Y_N(lane7_4_n));
  dr2cmos_1 lane7_exit (.A(lane7_4), .A_N(lane7_4_n), .CLK(clk_sense[3]), .Q(Q[7]));
endmodule
