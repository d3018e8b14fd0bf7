# Block timing

Written by `tclsh block/sta.tcl -spef tt=build/block/pipeline_tt.spef -spef ss=build/block/pipeline_tt.spef` with OpenSTA on `block/pipeline.v` and the committed Liberty of each corner, at 500 MHz (CLK period 2 ns).

Both clocks are propagated through their inv_1 trees from the port CLK, which has a 50 ps edge, as has D. Each Q drives 5 fF and has no output delay. The exit samples the evaluate result of its LDCML stage at clk_sense's rise, one inverter after the port's fall, and its hold against precharge is checked against the same edge of clk_dcml one inverter later. Each first stage holds its A and A_N to a data check against its own CLK pin: setup against the next rising DCML clock and hold against the falling one of the same cycle. Paths from D through the first stages' data arcs are false, because the entry settles in precharge and the stage's clock arc launches the lane.

| corner | Liberty | parasitics |
|---|---|---|
| tt | `lib/ibcel_tt_1p20V_25C.lib` | `build/block/pipeline_tt.spef` (read_spef) |
| ss | `lib/ibcel_ss_1p08V_125C.lib` | `build/block/pipeline_tt.spef` (read_spef) |

## Summary

Slacks are in ns, and a negative slack fails.

| check | tt | ss |
|---|---:|---:|
| worst setup slack | 0.650 at lane6_exit/A_N | 0.450 at lane6_exit/A_N |
| worst hold slack | 0.044 at lane1_exit/A | 0.044 at lane1_exit/A |
| entry setup, worst lane | 0.896 | 0.846 |
| entry hold, worst lane | 0.077 | 0.117 |
| exit setup against clk_sense, worst exit | 0.650 | 0.450 |
| exit hold against the driver's precharge, worst exit | 0.044 | 0.044 |
| dr2cmos_1 CLK pulse width | 0.742 | 0.556 |
| largest current-mode output load against max_capacitance (fF) | 2.20 of 8.00 at lane1_stage1/Y_N | 2.20 of 8.00 at lane1_stage1/Y_N |
| largest CLK or data pin slew against max_transition (ns) | 0.081 of 0.180 at lane6_stage1/CLK | 0.123 of 0.180 at lane6_stage1/CLK |
| largest Y and Y_N difference against the bound (fF) | 1.559 of 0.113 at lane1_stage1 (fails) | 1.559 of 0.113 at lane1_stage1 (fails) |
| highest frequency with every check met | none | none |
| highest frequency with every setup and pulse width check met | 1428 MHz (0.700 ns) | 909 MHz (1.100 ns) |

No period meets every check at tt and ss, because a pair's imbalance fails there whatever the period.

## Entry

Entry times are taken from the DCML clock's arrival at the first stages' CLK pins. D's input delay is set after the port's falling edge, and the window is the span after that edge within which D may change with every entry check met. The block requires D to change within the window of every corner.

| corner | clk_dcml at the first stages after the port's rise (ns) | after its fall (ns) | D input delay after the port's fall (ns) | D window after the port's fall (ns) |
|---|---:|---:|---:|---:|
| tt | 0.132 to 0.143 | 0.138 to 0.148 | 0.148 | 0.071 to 1.044 |
| ss | 0.201 to 0.218 | 0.208 to 0.224 | 0.224 | 0.106 to 1.070 |

Interface requirement: D changes between 0.106 and 1.044 ns after the falling edge of CLK.

D is launched at the DCML clock's latest fall at the first stages.

| lane | setup tt | setup ss | hold tt | hold ss |
|---|---:|---:|---:|---:|
| 0 | 0.896 | 0.846 | 0.084 | 0.129 |
| 1 | 0.898 | 0.849 | 0.083 | 0.127 |
| 2 | 0.900 | 0.852 | 0.084 | 0.128 |
| 3 | 0.899 | 0.850 | 0.081 | 0.123 |
| 4 | 0.901 | 0.853 | 0.080 | 0.121 |
| 5 | 0.899 | 0.850 | 0.087 | 0.134 |
| 6 | 0.908 | 0.863 | 0.077 | 0.117 |
| 7 | 0.907 | 0.862 | 0.079 | 0.121 |

## Exit

clk_sense reaches the exits 0.054 to 0.056 ns (tt) and 0.076 to 0.078 ns (ss) after the port's falling edge, and clk_dcml falls at the first stages 0.138 to 0.148 ns (tt) and 0.208 to 0.224 ns (ss) after it. The setup is the evaluate path, from clk_dcml's rise through the lane's four stages to the sample. The hold against precharge is the rise of the driving LDCML's outputs after clk_dcml falls, against the same sample.

| exit | setup tt | setup ss | hold against precharge tt | hold against precharge ss |
|---|---:|---:|---:|---:|
| lane0_exit | 0.696 | 0.521 | 0.045 | 0.046 |
| lane1_exit | 0.705 | 0.533 | 0.044 | 0.044 |
| lane2_exit | 0.676 | 0.493 | 0.048 | 0.051 |
| lane3_exit | 0.697 | 0.518 | 0.047 | 0.050 |
| lane4_exit | 0.699 | 0.520 | 0.050 | 0.054 |
| lane5_exit | 0.707 | 0.532 | 0.049 | 0.053 |
| lane6_exit | 0.650 | 0.450 | 0.058 | 0.068 |
| lane7_exit | 0.659 | 0.467 | 0.059 | 0.069 |

## Loads and slews

Each row is the worst pin of its kind, by OpenSTA's max_capacitance and max_transition checks. Loads are in fF and slews in ns.

| corner | cell | pin | worst | load | max_capacitance |
|---|---|---|---|---:|---:|
| tt | inv_1 | Y | dcml_clock_leaf_3/Y | 17.90 | 300.00 |
| tt | cmos2dr_1 | Y | lane5_entry/Y | 1.50 | 8.00 |
| tt | cmos2dr_1 | Y_N | lane5_entry/Y_N | 1.90 | 8.00 |
| tt | dr2cmos_1 | Q | lane5_exit/Q | 6.00 | 300.00 |
| tt | dcml_buf_1 | Y | lane0_stage3/Y | 1.00 | 8.00 |
| tt | dcml_buf_1 | Y_N | lane1_stage1/Y_N | 2.20 | 8.00 |
| tt | ldcml_buf_1 | Y | lane7_stage2/Y | 1.70 | 8.00 |
| tt | ldcml_buf_1 | Y_N | lane7_stage1/Y_N | 2.10 | 8.00 |
| ss | inv_1 | Y | dcml_clock_leaf_3/Y | 17.70 | 300.00 |
| ss | cmos2dr_1 | Y | lane5_entry/Y | 1.50 | 8.00 |
| ss | cmos2dr_1 | Y_N | lane5_entry/Y_N | 1.90 | 8.00 |
| ss | dr2cmos_1 | Q | lane5_exit/Q | 6.00 | 300.00 |
| ss | dcml_buf_1 | Y | lane0_stage3/Y | 1.00 | 8.00 |
| ss | dcml_buf_1 | Y_N | lane1_stage1/Y_N | 2.20 | 8.00 |
| ss | ldcml_buf_1 | Y | lane7_stage2/Y | 1.70 | 8.00 |
| ss | ldcml_buf_1 | Y_N | lane7_stage1/Y_N | 2.10 | 8.00 |

| corner | cell | pin | worst | slew | max_transition |
|---|---|---|---|---:|---:|
| tt | inv_1 | A | dcml_clock_leaf_0/A | 0.070 | 2.507 |
| tt | cmos2dr_1 | A | lane0_entry/A | 0.050 | 2.507 |
| tt | dr2cmos_1 | A | lane7_exit/A | 0.169 | 0.700 |
| tt | dr2cmos_1 | A_N | lane4_exit/A_N | 0.204 | 0.700 |
| tt | dr2cmos_1 | CLK | lane6_exit/CLK | 0.049 | 0.300 |
| tt | dcml_buf_1 | A | lane3_stage3/A | 0.145 | 0.700 |
| tt | dcml_buf_1 | A_N | lane1_stage2/A_N | 0.198 | 0.700 |
| tt | dcml_buf_1 | CLK | lane4_stage2/CLK | 0.071 | 0.240 |
| tt | ldcml_buf_1 | A | lane7_stage3/A | 0.168 | 0.700 |
| tt | ldcml_buf_1 | A_N | lane7_stage2/A_N | 0.207 | 0.700 |
| tt | ldcml_buf_1 | CLK | lane6_stage1/CLK | 0.081 | 0.180 |
| ss | inv_1 | A | dcml_clock_leaf_0/A | 0.103 | 2.507 |
| ss | cmos2dr_1 | A | lane0_entry/A | 0.050 | 2.507 |
| ss | dr2cmos_1 | A | lane7_exit/A | 0.204 | 0.700 |
| ss | dr2cmos_1 | A_N | lane4_exit/A_N | 0.248 | 0.700 |
| ss | dr2cmos_1 | CLK | lane6_exit/CLK | 0.072 | 0.300 |
| ss | dcml_buf_1 | A | lane1_stage3/A | 0.175 | 0.700 |
| ss | dcml_buf_1 | A_N | lane1_stage2/A_N | 0.242 | 0.700 |
| ss | dcml_buf_1 | CLK | lane4_stage2/CLK | 0.109 | 0.240 |
| ss | ldcml_buf_1 | A | lane7_stage3/A | 0.203 | 0.700 |
| ss | ldcml_buf_1 | A_N | lane7_stage2/A_N | 0.251 | 0.700 |
| ss | ldcml_buf_1 | CLK | lane6_stage1/CLK | 0.123 | 0.180 |

## Y and Y_N

The difference of routed wire capacitance between Y and Y_N of each current-mode pair is held to the bound of 0.113 fF from `make imbalance` (reports/imbalance.md). Each row is the lane's worst pair.

| corner | worst pair of its lane | Y (fF) | Y_N (fF) | difference (fF) | |
|---|---|---:|---:|---:|---|
| tt | lane0_stage2 | 0.233 | 1.529 | 1.296 | over the bound |
| tt | lane1_stage1 | 0.253 | 1.811 | 1.559 | over the bound |
| tt | lane2_stage3 | 0.502 | 1.527 | 1.026 | over the bound |
| tt | lane3_stage1 | 0.497 | 1.335 | 0.837 | over the bound |
| tt | lane4_stage3 | 0.443 | 1.214 | 0.771 | over the bound |
| tt | lane5_stage1 | 0.269 | 1.244 | 0.975 | over the bound |
| tt | lane6_stage2 | 0.382 | 1.234 | 0.852 | over the bound |
| tt | lane7_stage1 | 0.419 | 1.617 | 1.199 | over the bound |
| ss | lane0_stage2 | 0.233 | 1.529 | 1.296 | over the bound |
| ss | lane1_stage1 | 0.253 | 1.811 | 1.559 | over the bound |
| ss | lane2_stage3 | 0.502 | 1.527 | 1.026 | over the bound |
| ss | lane3_stage1 | 0.497 | 1.335 | 0.837 | over the bound |
| ss | lane4_stage3 | 0.443 | 1.214 | 0.771 | over the bound |
| ss | lane5_stage1 | 0.269 | 1.244 | 0.975 | over the bound |
| ss | lane6_stage2 | 0.382 | 1.234 | 0.852 | over the bound |
| ss | lane7_stage1 | 0.419 | 1.617 | 1.199 | over the bound |

## Failures

These checks fail, each named by its key in `signoff/pending`: plan:block:imbalance (tt, ss).
