// inv_1, written by ibcel::views from cells/inv.tcl
`timescale 1ns/1ps
`celldefine
module inv_1 (A, Y);
  input A;
  output Y;
  not (Y, A);
endmodule
`endcelldefine
