// dcml_buf_1, written by ibcel::views from cells/dcml_buf.tcl
`timescale 1ns/1ps
`celldefine
module dcml_buf_1 (A, A_N, CLK, VBIAS, Y, Y_N);
  input A;
  input A_N;
  input CLK;
  input VBIAS;
  output Y;
  output Y_N;
  assign Y = !CLK | A;
  assign Y_N = !CLK | A_N;
endmodule
`endcelldefine
