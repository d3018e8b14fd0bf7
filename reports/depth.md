Written by `make depth`, which runs `studies/depth/run.sh build/depth` on the netlists of `signoff extract signoff/ibcel.toml dcml_buf_1 ldcml_buf_1`.

# Evaluate depth of mixed chains on extracted cells

Three chains of 12 stages share one ideal 500 MHz clock with 20 ps edges, high (evaluate) for 1 ns of each 2 ns cycle. They put three, two or one dcml_buf_1 before each ldcml_buf_1, and the last stage of each drives one more dcml_buf_1. Every cell is the netlist that `signoff extract` writes, and no wiring is added between cells. VBIAS is 0.7 V, and the corners are tt (mos_tt, 1.20 V, 25 C) and ss (mos_ss, 1.08 V, 125 C).

The first stage is fed like a precharged stage. Both of its inputs are high while CLK is low, and one of them falls to 0 V in 150 ps from the middle of the rising CLK edge (A for a 0, A_N for a 1). A phase that starts at cmos2dr_1 gets a static input instead, as in the schematic study, so the chains here are the harder case. The same bench is also run on the schematic cells of that study, which separates the cost of the precharged input from that of extraction.

The criteria are those of the schematic study in `reports/review_cases.md`. Figures are taken 20 ps before CLK starts to fall, and high, low and the pass marks use the worse of the two data values. A stage passes when Y - Y_N has the right sign and is at least 0.30 VDD, and the limit of a chain is the deepest stage up to which every stage passes. An LDCML stage may feed dr2cmos_1 when it is within that limit, its high side is at least 0.95 VDD and its low side is at most 0.08 V. The sense depth is the deepest LDCML depth that is shallower than every LDCML which fails this, in any chain at either corner.

The 0.08 V bound is the one the schematic study's rule was drawn with. Its table marks an LDCML as at the rails only up to 0.05 VDD, which would have put that study's sense depth at 4, because its one-DCML chain left 0.077 V on the low side of stage 6 at ss.

## Limits

| DCML before each LDCML | corner | limit (stages) | first stage short of 0.30 VDD | its diff for a 0 | for a 1 | LDCML stages that may feed dr2cmos_1 |
|---|---|---|---|---|---|---|
| 3 | tt | 5 | 6 | +0.45 | +0.13 | 4 |
| 2 | tt | 6 | 7 | +0.38 | -0.02 | 3 |
| 1 | tt | 6 | 7 | +0.37 | +0.00 | 2, 4 |
| 3 | ss | 5 | 6 | +0.39 | -0.02 | 4 |
| 2 | ss | 4 | 5 | +0.45 | +0.24 | 3 |
| 1 | ss | 5 | 6 | +0.63 | -0.06 | 2 |

On extracted cells one evaluate phase holds at most 4 stages, DCML and LDCML together, and the LDCML stage that feeds dr2cmos_1 sits at depth 3 or less. The three chains put LDCML stages at depths 2, 3, 4, 6, 8, 9, 10 and 12 only, so no LDCML is tried at depth 5, 7 or 11.

The depth rule in `char/depth_rule.txt` allows 4 stages per evaluate phase, at most 3 DCML stages before an LDCML and a sense LDCML at depth 3 or less. These chains hold it.

## Against the schematic figures

| DCML before each LDCML | corner | schematic study, static input | schematic cells, precharged input | extracted cells, precharged input |
|---|---|---|---|---|
| 3 | tt | 8 | 8 | 5 |
| 3 | ss | 8 | 6 | 5 |
| 2 | tt | 7 | 7 | 6 |
| 2 | ss | 7 | 7 | 4 |
| 1 | tt | 8 | 8 | 6 |
| 1 | ss | 8 | 7 | 5 |
| all | both | 7 | 6 | 4 |
| sense depth | both | 6 | 4 | 3 |

The schematic study's figures are copied from `reports/review_cases.md`. The other two columns are run by this bench.

## Every stage, extracted cells

Diff is Y - Y_N with the sign of the data, over VDD. It is given for each data value, because the extracted cells need not treat the two alike.

### tt, three DCML before each LDCML

| stage | kind | diff for a 0 | diff for a 1 | high (V) | low (V) | 0.30 VDD | may feed dr2cmos_1 |
|---|---|---|---|---|---|---|---|
| 1 | DCML | +0.66 | +0.65 | 0.784 | 0.000 | pass |  |
| 2 | DCML | +0.60 | +0.58 | 0.690 | 0.000 | pass |  |
| 3 | DCML | +0.56 | +0.50 | 0.601 | 0.000 | pass |  |
| 4 | LDCML | +1.00 | +1.00 | 1.200 | 0.000 | pass | yes |
| 5 | DCML | +0.43 | +0.35 | 0.420 | 0.000 | pass |  |
| 6 | DCML | +0.45 | +0.13 | 0.427 | 0.276 | fail |  |
| 7 | DCML | +0.45 | -0.02 | 0.339 | 0.367 | fail |  |
| 8 | LDCML | +1.00 | -0.81 | 0.225 | 1.199 | fail | no |
| 9 | DCML | +0.38 | -0.40 | 0.000 | 0.481 | fail |  |
| 10 | DCML | +0.44 | -0.45 | 0.000 | 0.535 | fail |  |
| 11 | DCML | +0.45 | -0.45 | 0.000 | 0.540 | fail |  |
| 12 | LDCML | +1.00 | -1.00 | 0.001 | 1.200 | fail | no |

### tt, two DCML before each LDCML

| stage | kind | diff for a 0 | diff for a 1 | high (V) | low (V) | 0.30 VDD | may feed dr2cmos_1 |
|---|---|---|---|---|---|---|---|
| 1 | DCML | +0.66 | +0.65 | 0.784 | 0.000 | pass |  |
| 2 | DCML | +0.61 | +0.56 | 0.675 | 0.000 | pass |  |
| 3 | LDCML | +1.00 | +1.00 | 1.200 | 0.000 | pass | yes |
| 4 | DCML | +0.46 | +0.40 | 0.482 | 0.000 | pass |  |
| 5 | DCML | +0.48 | +0.41 | 0.502 | 0.010 | pass |  |
| 6 | LDCML | +1.00 | +0.72 | 1.196 | 0.332 | pass | no |
| 7 | DCML | +0.38 | -0.02 | -0.019 | 0.000 | fail |  |
| 8 | DCML | +0.42 | -0.12 | 0.390 | 0.537 | fail |  |
| 9 | LDCML | +1.00 | -1.00 | 0.003 | 1.199 | fail | no |
| 10 | DCML | +0.37 | -0.37 | 0.000 | 0.445 | fail |  |
| 11 | DCML | +0.40 | -0.41 | 0.052 | 0.539 | fail |  |
| 12 | LDCML | +1.00 | -1.00 | 0.002 | 1.200 | fail | no |

### tt, one DCML before each LDCML

| stage | kind | diff for a 0 | diff for a 1 | high (V) | low (V) | 0.30 VDD | may feed dr2cmos_1 |
|---|---|---|---|---|---|---|---|
| 1 | DCML | +0.67 | +0.64 | 0.762 | 0.000 | pass |  |
| 2 | LDCML | +1.00 | +1.00 | 1.200 | 0.000 | pass | yes |
| 3 | DCML | +0.52 | +0.47 | 0.560 | 0.000 | pass |  |
| 4 | LDCML | +1.00 | +1.00 | 1.200 | 0.000 | pass | yes |
| 5 | DCML | +0.42 | +0.38 | 0.461 | 0.001 | pass |  |
| 6 | LDCML | +0.95 | +0.51 | 1.181 | 0.572 | pass | no |
| 7 | DCML | +0.37 | +0.00 | 0.000 | 0.001 | fail |  |
| 8 | LDCML | +0.73 | -0.49 | 0.608 | 1.199 | fail | no |
| 9 | DCML | +0.28 | +0.00 | 0.000 | 0.000 | fail |  |
| 10 | LDCML | +0.57 | -0.55 | 0.545 | 1.200 | fail | no |
| 11 | DCML | +0.00 | +0.00 | 0.000 | 0.000 | fail |  |
| 12 | LDCML | +0.55 | -0.55 | 0.537 | 1.200 | fail | no |

### ss, three DCML before each LDCML

| stage | kind | diff for a 0 | diff for a 1 | high (V) | low (V) | 0.30 VDD | may feed dr2cmos_1 |
|---|---|---|---|---|---|---|---|
| 1 | DCML | +0.69 | +0.68 | 0.730 | 0.000 | pass |  |
| 2 | DCML | +0.61 | +0.59 | 0.636 | 0.000 | pass |  |
| 3 | DCML | +0.56 | +0.51 | 0.550 | 0.000 | pass |  |
| 4 | LDCML | +1.00 | +0.95 | 1.077 | 0.055 | pass | yes |
| 5 | DCML | +0.43 | +0.35 | 0.379 | 0.000 | pass |  |
| 6 | DCML | +0.39 | -0.02 | 0.412 | 0.433 | fail |  |
| 7 | DCML | +0.43 | -0.25 | 0.189 | 0.455 | fail |  |
| 8 | LDCML | +0.84 | -0.73 | 0.290 | 1.077 | fail | no |
| 9 | DCML | +0.41 | -0.41 | 0.000 | 0.443 | fail |  |
| 10 | DCML | +0.30 | -0.31 | 0.165 | 0.497 | fail |  |
| 11 | DCML | +0.43 | -0.43 | 0.048 | 0.515 | fail |  |
| 12 | LDCML | +0.85 | -0.85 | 0.158 | 1.076 | fail | no |

### ss, two DCML before each LDCML

| stage | kind | diff for a 0 | diff for a 1 | high (V) | low (V) | 0.30 VDD | may feed dr2cmos_1 |
|---|---|---|---|---|---|---|---|
| 1 | DCML | +0.69 | +0.68 | 0.730 | 0.000 | pass |  |
| 2 | DCML | +0.62 | +0.58 | 0.624 | 0.000 | pass |  |
| 3 | LDCML | +1.00 | +1.00 | 1.080 | 0.000 | pass | yes |
| 4 | DCML | +0.46 | +0.42 | 0.451 | 0.000 | pass |  |
| 5 | DCML | +0.45 | +0.24 | 0.497 | 0.235 | fail |  |
| 6 | LDCML | +0.87 | -0.04 | 0.555 | 0.597 | fail | no |
| 7 | DCML | +0.41 | -0.05 | 0.010 | 0.065 | fail |  |
| 8 | DCML | +0.23 | -0.12 | 0.395 | 0.521 | fail |  |
| 9 | LDCML | +0.81 | -0.82 | 0.189 | 1.074 | fail | no |
| 10 | DCML | +0.41 | -0.41 | -0.001 | 0.439 | fail |  |
| 11 | DCML | +0.22 | -0.22 | 0.279 | 0.520 | fail |  |
| 12 | LDCML | +0.82 | -0.82 | 0.194 | 1.075 | fail | no |

### ss, one DCML before each LDCML

| stage | kind | diff for a 0 | diff for a 1 | high (V) | low (V) | 0.30 VDD | may feed dr2cmos_1 |
|---|---|---|---|---|---|---|---|
| 1 | DCML | +0.69 | +0.66 | 0.711 | 0.000 | pass |  |
| 2 | LDCML | +1.00 | +1.00 | 1.080 | 0.000 | pass | yes |
| 3 | DCML | +0.51 | +0.49 | 0.525 | 0.000 | pass |  |
| 4 | LDCML | +0.97 | +0.83 | 1.076 | 0.181 | pass | no |
| 5 | DCML | +0.44 | +0.38 | 0.414 | 0.000 | pass |  |
| 6 | LDCML | +0.63 | -0.06 | 0.587 | 0.654 | fail | no |
| 7 | DCML | +0.34 | +0.00 | 0.006 | 0.007 | fail |  |
| 8 | LDCML | +0.30 | -0.25 | 0.538 | 0.805 | fail | no |
| 9 | DCML | +0.10 | -0.04 | 0.011 | 0.059 | fail |  |
| 10 | LDCML | +0.26 | -0.27 | 0.532 | 0.820 | fail | no |
| 11 | DCML | +0.06 | -0.06 | 0.011 | 0.078 | fail |  |
| 12 | LDCML | +0.29 | -0.29 | 0.536 | 0.846 | fail | no |
