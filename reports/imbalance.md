# Y and Y_N imbalance

Written by `make imbalance` (`studies/imbalance/imbalance.tcl`), which runs the exit bench (`benches/exit.sp`, written by `tclsh benches/exit/write.tcl`) in ngspice at ss on the netlists of `signoff extract signoff/ibcel.toml dcml_buf_1 ldcml_buf_1 inv_1 dr2cmos_1`.

The router sets the wires of Y and Y_N apart, so a pair can carry more capacitance on one output than on the other. The bench's DDDL lane into dr2cmos_1 runs 32 random cycles at 500 MHz with the same extra capacitance on one output of each of its four stages, in steps of 0.05 fF. Extra capacitance on every Y_N slows the cycles of a 1 and on every Y those of a 0. A step holds when the exit reads every cycle right and the LDCML's differential at the sense edge keeps at least 0.30 VDD (0.324 V) for both values. The least input is A - A_N over the cycles of a 1 and A_N - A over those of a 0.

| extra capacitance (fF) | on | errors of 32 | least input for a 1 (V) | for a 0 (V) | holds |
|---:|---|---:|---:|---:|---|
| 0.00 | Y_N | 0 | 0.702 | 0.890 | yes |
| 0.00 | Y | 0 | 0.702 | 0.890 | yes |
| 0.05 | Y_N | 0 | 0.607 | 0.973 | yes |
| 0.05 | Y | 0 | 0.813 | 0.835 | yes |
| 0.10 | Y_N | 0 | 0.489 | 1.026 | yes |
| 0.10 | Y | 0 | 0.898 | 0.774 | yes |
| 0.15 | Y_N | 0 | 0.367 | 1.051 | yes |
| 0.15 | Y | 0 | 0.967 | 0.698 | yes |
| 0.20 | Y_N | 0 | 0.254 | 1.062 | no |
| 0.20 | Y | 0 | 1.017 | 0.594 | yes |

The bound is the largest imbalance that held less a margin of 25 %, for device mismatch, which no bench simulates yet, and for the accuracy of the extraction. `block/sta.tcl` compares the difference of the routed wire capacitance of Y and Y_N of every current-mode pair with it.

| figure | value |
|---|---|
| largest imbalance that held | 0.15 fF |
| margin | 25 % |
| bound | 0.113 fF |
