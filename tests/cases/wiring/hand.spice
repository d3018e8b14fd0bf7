* hand case: Y 0.1 + 0.2 = 0.3 fF, CLK 0.2 + 0.3 = 0.5 fF, VDD 0.3 fF, VSS 0.1 fF, A 0
.subckt hand A CLK Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 Y VSS 1e-16
Cw1 Y CLK 0.2f
Cw2 CLK VDD 3e-16
.ends hand
