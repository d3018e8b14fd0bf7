Written by `make depth`, which runs `studies/depth/run.sh build/depth` on the netlists of `signoff extract signoff/ibcel.toml dcml_buf_1 ldcml_buf_1`.

# Evaluate depth of mixed chains on extracted cells

Three chains of 12 stages share one ideal 500 MHz clock with 20 ps edges, high (evaluate) for 1 ns of each 2 ns cycle. They put three, two or one dcml_buf_1 before each ldcml_buf_1, and the last stage of each drives one more dcml_buf_1. Every cell is the netlist that `signoff extract` writes, and no wiring is added between cells. VBIAS is 0.7 V, and the corners are tt (mos_tt, 1.20 V, 25 C) and ss (mos_ss, 1.08 V, 125 C).

The first stage is fed like a precharged stage. Both of its inputs are high while CLK is low, and one of them falls to 0 V in 150 ps from the middle of the rising CLK edge (A for a 0, A_N for a 1). A phase that starts at cmos2dr_1 gets a static input instead, as in the schematic study, so the chains here are the harder case. The same bench is also run on the schematic cells of that study, which separates the cost of the precharged input from that of extraction.

The criteria are those of the schematic study in `reports/review_cases.md`. Figures are taken 20 ps before CLK starts to fall, and high, low and the pass marks use the worse of the two data values. A stage passes when Y - Y_N has the right sign and is at least 0.30 VDD, and the limit of a chain is the deepest stage up to which every stage passes. An LDCML stage may feed dr2cmos_1 when it is within that limit, its high side is at least 0.95 VDD and its low side is at most 0.08 V. The sense depth is the deepest LDCML depth that is shallower than every LDCML which fails this, in any chain at either corner.

The 0.08 V bound is the one the schematic study's rule was drawn with. Its table marks an LDCML as at the rails only up to 0.05 VDD, which would have put that study's sense depth at 4, because its one-DCML chain left 0.077 V on the low side of stage 6 at ss.

## Limits

| DCML before each LDCML | corner | limit (stages) | first stage short of 0.30 VDD | its diff for a 0 | for a 1 | LDCML stages that may feed dr2cmos_1 |
|---|---|---|---|---|---|---|
| 3 | tt | 6 | 7 | +0.47 | +0.08 | 4 |
| 2 | tt | 6 | 7 | +0.45 | +0.07 | 3 |
| 1 | tt | 6 | 7 | +0.41 | +0.00 | 2, 4 |
| 3 | ss | 5 | 6 | +0.51 | +0.18 | 4 |
| 2 | ss | 6 | 7 | +0.46 | +0.11 | 3 |
| 1 | ss | 5 | 6 | +0.78 | +0.10 | 2, 4 |

On extracted cells one evaluate phase holds at most 5 stages, DCML and LDCML together, and the LDCML stage that feeds dr2cmos_1 sits at depth 4 or less. The three chains put LDCML stages at depths 2, 3, 4, 6, 8, 9, 10 and 12 only, so no LDCML is tried at depth 5, 7 or 11.

The depth rule in `char/depth_rule.txt` allows 5 stages per evaluate phase, at most 3 DCML stages before an LDCML and a sense LDCML at depth 4 or less. These chains hold it.

## Against the schematic figures

| DCML before each LDCML | corner | schematic study, static input | schematic cells, precharged input | extracted cells, precharged input |
|---|---|---|---|---|
| 3 | tt | 8 | 8 | 6 |
| 3 | ss | 8 | 6 | 5 |
| 2 | tt | 7 | 7 | 6 |
| 2 | ss | 7 | 7 | 6 |
| 1 | tt | 8 | 8 | 6 |
| 1 | ss | 8 | 7 | 5 |
| all | both | 7 | 6 | 5 |
| sense depth | both | 6 | 4 | 4 |

The schematic study's figures are copied from `reports/review_cases.md`. The other two columns are run by this bench.

## Every stage, extracted cells

Diff is Y - Y_N with the sign of the data, over VDD. It is given for each data value, because the extracted cells need not treat the two alike.

### tt, three DCML before each LDCML

| stage | kind | diff for a 0 | diff for a 1 | high (V) | low (V) | 0.30 VDD | may feed dr2cmos_1 |
|---|---|---|---|---|---|---|---|
| 1 | DCML | +0.73 | +0.72 | 0.866 | 0.000 | pass |  |
| 2 | DCML | +0.65 | +0.64 | 0.763 | 0.000 | pass |  |
| 3 | DCML | +0.58 | +0.57 | 0.686 | 0.000 | pass |  |
| 4 | LDCML | +1.00 | +1.00 | 1.200 | 0.000 | pass | yes |
| 5 | DCML | +0.50 | +0.41 | 0.490 | 0.000 | pass |  |
| 6 | DCML | +0.51 | +0.34 | 0.451 | 0.049 | pass |  |
| 7 | DCML | +0.47 | +0.08 | 0.412 | 0.311 | fail |  |
| 8 | LDCML | +1.00 | -0.72 | 0.334 | 1.196 | fail | no |
| 9 | DCML | +0.45 | -0.46 | 0.000 | 0.550 | fail |  |
| 10 | DCML | +0.50 | -0.50 | 0.000 | 0.595 | fail |  |
| 11 | DCML | +0.47 | -0.47 | 0.000 | 0.562 | fail |  |
| 12 | LDCML | +1.00 | -1.00 | 0.002 | 1.200 | fail | no |

### tt, two DCML before each LDCML

| stage | kind | diff for a 0 | diff for a 1 | high (V) | low (V) | 0.30 VDD | may feed dr2cmos_1 |
|---|---|---|---|---|---|---|---|
| 1 | DCML | +0.73 | +0.72 | 0.866 | 0.000 | pass |  |
| 2 | DCML | +0.63 | +0.63 | 0.757 | 0.000 | pass |  |
| 3 | LDCML | +1.00 | +1.00 | 1.200 | 0.000 | pass | yes |
| 4 | DCML | +0.53 | +0.47 | 0.564 | 0.000 | pass |  |
| 5 | DCML | +0.49 | +0.44 | 0.526 | 0.000 | pass |  |
| 6 | LDCML | +1.00 | +0.80 | 1.197 | 0.233 | pass | no |
| 7 | DCML | +0.45 | +0.07 | 0.078 | 0.000 | fail |  |
| 8 | DCML | +0.46 | -0.17 | 0.346 | 0.550 | fail |  |
| 9 | LDCML | +0.99 | -1.00 | 0.005 | 1.199 | fail | no |
| 10 | DCML | +0.44 | -0.44 | 0.000 | 0.528 | fail |  |
| 11 | DCML | +0.46 | -0.46 | 0.000 | 0.547 | fail |  |
| 12 | LDCML | +0.99 | -0.99 | 0.007 | 1.200 | fail | no |

### tt, one DCML before each LDCML

| stage | kind | diff for a 0 | diff for a 1 | high (V) | low (V) | 0.30 VDD | may feed dr2cmos_1 |
|---|---|---|---|---|---|---|---|
| 1 | DCML | +0.72 | +0.71 | 0.856 | 0.000 | pass |  |
| 2 | LDCML | +1.00 | +1.00 | 1.200 | 0.000 | pass | yes |
| 3 | DCML | +0.55 | +0.53 | 0.639 | 0.000 | pass |  |
| 4 | LDCML | +1.00 | +1.00 | 1.200 | 0.000 | pass | yes |
| 5 | DCML | +0.45 | +0.42 | 0.504 | 0.000 | pass |  |
| 6 | LDCML | +0.99 | +0.63 | 1.194 | 0.434 | pass | no |
| 7 | DCML | +0.41 | +0.00 | -0.002 | 0.000 | fail |  |
| 8 | LDCML | +0.86 | -0.57 | 0.515 | 1.199 | fail | no |
| 9 | DCML | +0.40 | -0.07 | 0.006 | 0.087 | fail |  |
| 10 | LDCML | +0.82 | -0.67 | 0.394 | 1.199 | fail | no |
| 11 | DCML | +0.40 | -0.37 | 0.001 | 0.442 | fail |  |
| 12 | LDCML | +0.81 | -0.78 | 0.260 | 1.199 | fail | no |

### ss, three DCML before each LDCML

| stage | kind | diff for a 0 | diff for a 1 | high (V) | low (V) | 0.30 VDD | may feed dr2cmos_1 |
|---|---|---|---|---|---|---|---|
| 1 | DCML | +0.76 | +0.75 | 0.810 | 0.000 | pass |  |
| 2 | DCML | +0.67 | +0.66 | 0.711 | 0.000 | pass |  |
| 3 | DCML | +0.59 | +0.58 | 0.630 | 0.000 | pass |  |
| 4 | LDCML | +1.00 | +1.00 | 1.080 | 0.001 | pass | yes |
| 5 | DCML | +0.50 | +0.43 | 0.467 | 0.000 | pass |  |
| 6 | DCML | +0.51 | +0.18 | 0.430 | 0.234 | fail |  |
| 7 | DCML | +0.48 | -0.03 | 0.375 | 0.406 | fail |  |
| 8 | LDCML | +0.87 | -0.67 | 0.344 | 1.070 | fail | no |
| 9 | DCML | +0.45 | -0.45 | 0.001 | 0.490 | fail |  |
| 10 | DCML | +0.48 | -0.48 | 0.021 | 0.540 | fail |  |
| 11 | DCML | +0.48 | -0.48 | 0.003 | 0.520 | fail |  |
| 12 | LDCML | +0.88 | -0.88 | 0.128 | 1.077 | fail | no |

### ss, two DCML before each LDCML

| stage | kind | diff for a 0 | diff for a 1 | high (V) | low (V) | 0.30 VDD | may feed dr2cmos_1 |
|---|---|---|---|---|---|---|---|
| 1 | DCML | +0.76 | +0.75 | 0.810 | 0.000 | pass |  |
| 2 | DCML | +0.65 | +0.65 | 0.699 | 0.000 | pass |  |
| 3 | LDCML | +1.00 | +1.00 | 1.080 | 0.000 | pass | yes |
| 4 | DCML | +0.54 | +0.48 | 0.518 | 0.000 | pass |  |
| 5 | DCML | +0.50 | +0.44 | 0.504 | 0.025 | pass |  |
| 6 | LDCML | +0.91 | +0.37 | 0.816 | 0.413 | pass | no |
| 7 | DCML | +0.46 | +0.11 | 0.124 | 0.009 | fail |  |
| 8 | DCML | +0.43 | -0.16 | 0.349 | 0.525 | fail |  |
| 9 | LDCML | +0.82 | -0.84 | 0.162 | 1.075 | fail | no |
| 10 | DCML | +0.45 | -0.45 | -0.001 | 0.488 | fail |  |
| 11 | DCML | +0.41 | -0.41 | 0.082 | 0.519 | fail |  |
| 12 | LDCML | +0.82 | -0.82 | 0.188 | 1.075 | fail | no |

### ss, one DCML before each LDCML

| stage | kind | diff for a 0 | diff for a 1 | high (V) | low (V) | 0.30 VDD | may feed dr2cmos_1 |
|---|---|---|---|---|---|---|---|
| 1 | DCML | +0.75 | +0.74 | 0.800 | 0.000 | pass |  |
| 2 | LDCML | +1.00 | +1.00 | 1.080 | 0.000 | pass | yes |
| 3 | DCML | +0.55 | +0.54 | 0.586 | 0.000 | pass |  |
| 4 | LDCML | +1.00 | +0.99 | 1.079 | 0.010 | pass | yes |
| 5 | DCML | +0.47 | +0.43 | 0.467 | 0.000 | pass |  |
| 6 | LDCML | +0.78 | +0.10 | 0.631 | 0.521 | fail | no |
| 7 | DCML | +0.43 | +0.01 | 0.033 | 0.020 | fail |  |
| 8 | LDCML | +0.62 | -0.39 | 0.481 | 0.904 | fail | no |
| 9 | DCML | +0.39 | -0.28 | 0.010 | 0.312 | fail |  |
| 10 | LDCML | +0.55 | -0.50 | 0.456 | 0.993 | fail | no |
| 11 | DCML | +0.37 | -0.35 | 0.009 | 0.386 | fail |  |
| 12 | LDCML | +0.55 | -0.55 | 0.431 | 1.024 | fail | no |
