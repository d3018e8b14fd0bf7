* stand-in cells of capacitors and ideal switches for the energy hand check

* switches closing on a low or a high control
.model closes_low sw vt={-vdd/2} vh=0 ron=1k roff=1e12
.model closes_high sw vt={vdd/2} vh=0 ron=1k roff=1e12

* held data, 2 fF from VDD, and 3 fF on CLK
* The outputs copy the inputs from VSS, so the next stage sees a precharged pair.
.subckt dcml_buf_1 A A_N CLK VBIAS Y Y_N VDD VSS
by Y VSS v = v(A, VSS)
by_n Y_N VSS v = v(A_N, VSS)
sfill held VDD VSS A_N closes_low
sempty held VSS VSS A closes_low
cheld held VSS 2f
cclock CLK VSS 3f
.ends

* held data, 5 fF from VDD, and 1 fF on CLK
.subckt ldcml_buf_1 A A_N CLK VBIAS Y Y_N VDD VSS
by Y VSS v = v(A, VSS)
by_n Y_N VSS v = v(A_N, VSS)
sfill held VDD VSS A_N closes_low
sempty held VSS VSS A closes_low
cheld held VSS 5f
cclock CLK VSS 1f
.ends

* output, 3 fF from VDD
.subckt inv_1 A Y VDD VSS
by Y VSS v = v(VDD, VSS) - v(A, VSS)
sfill held VDD VSS A closes_low
sempty held VSS A VSS closes_high
cheld held VSS 3f
.ends
