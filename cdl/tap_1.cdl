* tap_1, written by ibcel::views from cells/tap.tcl
.SUBCKT tap_1 VDD VSS
.ENDS
