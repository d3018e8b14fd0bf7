// inv_1, written by ibcel::verilog_view from cells/inv.tcl and the typical Liberty
`timescale 1ns/1ps
`celldefine
module inv_1 (A, Y);
  input A;
  output Y;
  not (Y, A);
  specify
    (A => Y) = (0.1962, 0.1586);
  endspecify
endmodule
`endcelldefine
