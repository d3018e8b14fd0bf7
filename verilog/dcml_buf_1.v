// dcml_buf_1, written by ibcel::verilog_view from cells/dcml_buf.tcl and the typical Liberty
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
  specify
    (CLK => Y) = (0.0779, 0.2594);
    (A => Y) = 0.1515;
    (CLK => Y_N) = (0.0778, 0.2593);
    (A_N => Y_N) = 0.1513;
  endspecify
endmodule
`endcelldefine
