# Block in ngspice

Written by `make block-spice` (`tclsh block/spice.tcl`) with ngspice on the extracted cells of `signoff extract`, connected as in `block/pipeline.v`, at tt and ss and 500 MHz over 10 cycles. Each lane's D alternates from cycle to cycle, odd lanes starting from a 1, and changes 0.5 ns after the port's falling edge (50 % points, 50 ps edges), inside the window of 0.106 to 1.044 ns that `reports/block_timing.md` states. Each Q drives 5 fF. The exit's sample of cycle k is the rise of its clk_sense after the port's falling edge k + 1, and Q is read 50 ps before the port's next falling edge; a 1 counts above 90 % of VDD and a 0 below 10 %.

Each routed net carries its total capacitance from `build/block/pipeline_tt.spef` as one capacitor to ground, at both corners, because the kit's extraction rules are nominal only. The wires' resistance is left out, and the coupling between nets is lumped to ground.

The least input is A - A_N of the exit at its sample for an expected 1 and A_N - A for a 0, the least over the lane's cycles; a negative value had the wrong sign.

| lane | mix | inverts | wrong at tt | wrong at ss | least input at tt (V) | least input at ss (V) |
|---|---|---|---:|---:|---:|---:|
| 0 | DDDL | no | 0 of 10 | 0 of 10 | 1.166 | 0.437 |
| 1 | DDDL | yes | 0 of 10 | 0 of 10 | 1.195 | 1.031 |
| 2 | DLDL | no | 0 of 10 | 0 of 10 | 1.191 | 0.657 |
| 3 | DLDL | yes | 0 of 10 | 0 of 10 | 1.196 | 0.995 |
| 4 | LDDL | no | 0 of 10 | 0 of 10 | 1.180 | 0.571 |
| 5 | LDDL | yes | 0 of 10 | 0 of 10 | 1.195 | 1.036 |
| 6 | LLLL | no | 0 of 10 | 0 of 10 | 1.198 | 1.053 |
| 7 | LLLL | yes | 0 of 10 | 0 of 10 | 1.198 | 1.067 |

At tt the block read 0 of 80 samples wrong, and the run took 24 s (clk_dcml at the first stages 0.118 to 0.129 ns after the port's rise). At ss the block read 0 of 80 samples wrong, and the run took 24 s (clk_dcml at the first stages 0.182 to 0.199 ns after the port's rise).

## Late input

Written by `make block-spice-late`: the same runs with D changing 90 ps after clk_dcml reaches each lane's first stage, in evaluate, with that arrival taken from the run above at the same corner. Cycle 0's D is in place from the start, so only the nine later cycles of a lane can be late. This is a study, and wrong samples here do not fail.

| lane | wrong at tt | wrong at ss | least input at tt (V) | least input at ss (V) |
|---|---:|---:|---:|---:|
| 0 | 9 of 10 | 9 of 10 | -1.197 | -1.077 |
| 1 | 9 of 10 | 9 of 10 | -1.199 | -1.075 |
| 2 | 9 of 10 | 9 of 10 | -1.197 | -1.077 |
| 3 | 9 of 10 | 9 of 10 | -1.198 | -1.076 |
| 4 | 9 of 10 | 9 of 10 | -1.196 | -1.076 |
| 5 | 9 of 10 | 9 of 10 | -1.198 | -1.075 |
| 6 | 9 of 10 | 5 of 10 | -1.201 | -1.081 |
| 7 | 9 of 10 | 9 of 10 | -1.201 | -1.079 |

At tt the late input gave 72 wrong samples of 80, and the run took 25 s. At ss the late input gave 68 wrong samples of 80, and the run took 24 s.
