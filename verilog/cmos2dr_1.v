// cmos2dr_1, written by ibcel::verilog_view from cells/cmos2dr.tcl and the typical Liberty
`timescale 1ns/1ps
`celldefine
module cmos2dr_1 (A, Y, Y_N);
  input A;
  output Y;
  output Y_N;
  assign Y = A;
  assign Y_N = !A;
  specify
    (A => Y) = (0.0812, 0.0855);
    (A => Y_N) = (0.0822, 0.0771);
  endspecify
endmodule
`endcelldefine
