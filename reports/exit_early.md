Written by `make exit-early` (`studies/exit/run.sh`), which runs `benches/exit.sp` and `studies/exit/early.sp` (both written by `tclsh benches/exit/write.tcl`) in plain ngspice at tt and ss, on the netlists of `signoff extract signoff/ibcel.toml dcml_buf_1 ldcml_buf_1 inv_1 dr2cmos_1`.

# Early sense of dr2cmos_1

The exit bench drives dr2cmos_1 from an ldcml_buf_1 at depth 4 of a DDDL chain, with 32 cycles of random data at 500 MHz. Its sense clock is the port clock through one inv_1 and the DCML clock the port through two, so the exit samples near the end of evaluate, long after the LDCML has passed 0.30 VDD. The bench alone therefore cannot show what an early sample costs. The early deck keeps the chain, its clock tree and its data, and replaces the sense inverter with an ideal clock that rises a set time after clk_dcml. That time is the earliest time at which the LDCML's differential output reached 0.30 VDD in the bench at the same corner, over both values, less a margin of 50, 100, 150, 200, 250, 300, 350 and 400 ps, where that leaves the edge after clk_dcml rises.

## Bench

Times are taken from clk_dcml's 50 % rising point, and each range is over the 32 measured cycles. The least input is A - A_N over the cycles of a 1 and A_N - A over those of a 0, at the sense clock's 50 % rising point.

| corner | LDCML at 0.30 VDD for a 1 (ns) | for a 0 (ns) | sense edge (ns) | clk_dcml falls after the sense edge (ns) | errors of 32 | least input for a 1 (V) | for a 0 (V) |
|---|---|---|---|---|---|---|---|
| tt | 0.287 to 0.289 | 0.241 to 0.244 | 0.902 | 0.104 | 0 | 1.183 | 1.188 |
| ss | 0.547 to 0.555 | 0.419 to 0.425 | 0.841 | 0.169 | 0 | 0.702 | 0.890 |

## Early sense

A negative least input means that the pair still had the wrong sign when the exit sampled.

| corner | margin (ps) | sense edge after clk_dcml (ns) | errors of 32 | least input for a 1 (V) | for a 0 (V) |
|---|---|---|---|---|---|
| tt | 50 | 0.191 | 0 | 0.113 | 0.190 |
| tt | 100 | 0.141 | 0 | -0.002 | 0.048 |
| tt | 150 | 0.091 | 0 | -0.008 | 0.002 |
| tt | 200 | 0.041 | 0 | 0.003 | -0.003 |
| ss | 50 | 0.369 | 0 | 0.152 | 0.249 |
| ss | 100 | 0.319 | 0 | 0.103 | 0.184 |
| ss | 150 | 0.269 | 0 | 0.046 | 0.113 |
| ss | 200 | 0.219 | 0 | -0.010 | 0.038 |
| ss | 250 | 0.169 | 0 | -0.017 | 0.002 |
| ss | 300 | 0.119 | 0 | 0.000 | 0.000 |
| ss | 350 | 0.069 | 1 | 0.003 | -0.003 |
| ss | 400 | 0.019 | 18 | 0.003 | -0.003 |

At tt no early sense edge gave errors. At ss the latest sense edge that gave errors came 0.069 ns after clk_dcml.
