* no subcircuit
Cw0 Y VSS 1e-16
