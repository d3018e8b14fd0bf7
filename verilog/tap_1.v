// tap_1, written by ibcel::views from cells/tap.tcl
`timescale 1ns/1ps
`celldefine
module tap_1 ();
endmodule
`endcelldefine
