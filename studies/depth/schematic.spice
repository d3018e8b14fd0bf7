* dcml_buf_1 and ldcml_buf_1 as drawn in the schematic review decks, with the port order of the extracted netlists

.subckt dcml_buf_1 A A_N CLK VBIAS Y Y_N VDD VSS
XP1 Y_N CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XP2 Y CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XN1 Y_N A TAIL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XN2 Y A_N TAIL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XNB1 TAIL VBIAS FOOT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XNF FOOT CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends

.subckt ldcml_buf_1 A A_N CLK VBIAS Y Y_N VDD VSS
XP1 Y_N CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XP2 Y CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XP3 Y_N Y VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XP4 Y Y_N VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XN1 Y_N A TAIL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XN2 Y A_N TAIL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XNB1 TAIL VBIAS FOOT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XNF FOOT CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
