// ldcml_buf_1, written by ibcel::verilog_view from cells/ldcml_buf.tcl and the typical Liberty
`timescale 1ns/1ps
`celldefine
module ldcml_buf_1 (A, A_N, CLK, VBIAS, Y, Y_N);
  input A;
  input A_N;
  input CLK;
  input VBIAS;
  output Y;
  output Y_N;
  assign Y = !CLK | A;
  assign Y_N = !CLK | A_N;
  specify
    (CLK => Y) = (0.0928, 0.2679);
    (A => Y) = 0.1680;
    (CLK => Y_N) = (0.0924, 0.2669);
    (A_N => Y_N) = 0.1719;
  endspecify
endmodule
`endcelldefine
