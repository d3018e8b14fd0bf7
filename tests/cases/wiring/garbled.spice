.subckt garbled Y VSS
Cw0 Y 1e-16
.ends garbled
