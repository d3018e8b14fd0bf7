// tap_1, written by ibcel::verilog_view from cells/tap.tcl and the typical Liberty
`timescale 1ns/1ps
`celldefine
module tap_1 ();
endmodule
`endcelldefine
