Written by `make exit-early` (`studies/exit/run.sh`), which runs `benches/exit.sp` and `studies/exit/early.sp` (both written by `tclsh benches/exit/write.tcl`) in plain ngspice at tt and ss, on the netlists of `signoff extract signoff/ibcel.toml dcml_buf_1 ldcml_buf_1 inv_1 dr2cmos_1`.

# Early sense of dr2cmos_1

The exit bench drives dr2cmos_1 from an ldcml_buf_1 at depth 4 of a DDDL chain, with 32 cycles of random data at 500 MHz. Its sense clock is the port clock through one inv_1 and the DCML clock the port through two, so the exit samples near the end of evaluate, long after the LDCML has passed 0.30 VDD. The bench alone therefore cannot show what an early sample costs. The early deck keeps the chain, its clock tree and its data, and replaces the sense inverter with an ideal clock that rises a set time after clk_dcml. That time is the earliest time at which the LDCML's differential output reached 0.30 VDD in the bench at the same corner, over both values, less a margin of 50, 100, 150, 200, 250, 300, 350 and 400 ps, where that leaves the edge after clk_dcml rises.

## Bench

Times are taken from clk_dcml's 50 % rising point, and each range is over the 32 measured cycles. The least input is A - A_N over the cycles of a 1 and A_N - A over those of a 0, at the sense clock's 50 % rising point.

| corner | LDCML at 0.30 VDD for a 1 (ns) | for a 0 (ns) | sense edge (ns) | clk_dcml falls after the sense edge (ns) | errors of 32 | least input for a 1 (V) | for a 0 (V) |
|---|---|---|---|---|---|---|---|
| tt | 0.289 to 0.297 | 0.239 to 0.246 | 0.956 | 0.051 | 0 | 1.183 | 1.191 |
| ss | 0.513 to 0.536 | 0.392 to 0.408 | 0.925 | 0.085 | 0 | 0.726 | 0.909 |

## Early sense

A negative least input means that the pair still had the wrong sign when the exit sampled.

| corner | margin (ps) | sense edge after clk_dcml (ns) | errors of 32 | least input for a 1 (V) | for a 0 (V) |
|---|---|---|---|---|---|
| tt | 50 | 0.189 | 0 | 0.108 | 0.184 |
| tt | 100 | 0.139 | 0 | -0.005 | 0.043 |
| tt | 150 | 0.089 | 0 | -0.007 | 0.002 |
| tt | 200 | 0.039 | 0 | 0.003 | -0.003 |
| ss | 50 | 0.341 | 0 | 0.126 | 0.213 |
| ss | 100 | 0.291 | 0 | 0.073 | 0.146 |
| ss | 150 | 0.241 | 0 | 0.013 | 0.071 |
| ss | 200 | 0.191 | 0 | -0.022 | 0.011 |
| ss | 250 | 0.141 | 0 | -0.006 | 0.001 |
| ss | 300 | 0.091 | 0 | 0.002 | -0.002 |
| ss | 350 | 0.041 | 18 | 0.003 | -0.003 |

At tt no early sense edge gave errors. At ss the latest sense edge that gave errors came 0.041 ns after clk_dcml.
