* a plain 5 fF capacitor on the input, for the charge-over-swing hand check
.subckt cap_probe A VDD VSS
C1 A VSS 5f
.ends cap_probe
