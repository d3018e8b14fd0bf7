.subckt unknown Y VSS
R0 Y VSS 10
.ends unknown
