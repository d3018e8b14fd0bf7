// dr2cmos_1, written by ibcel::verilog_view from cells/dr2cmos.tcl and the typical Liberty
`timescale 1ns/1ps
`celldefine
module dr2cmos_1 (A, A_N, CLK, Q);
  input A;
  input A_N;
  input CLK;
  output Q;
  reg Q;
  always @(posedge CLK) Q <= A;
  specify
    (posedge CLK => (Q +: A)) = (0.5323, 0.4408);
    $setuphold(posedge CLK, A, -0.0645, 0.0928);
    $setuphold(posedge CLK, A_N, -0.0645, 0.0928);
  endspecify
endmodule
`endcelldefine
