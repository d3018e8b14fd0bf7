# Review cases: tree gates and LDCML stages in one evaluate phase

## Circuits as simulated

Every gate here is a schematic netlist of sg13_lv_nmos and sg13_lv_pmos from the kit's `cornerMOSlv.lib`, with the sizes of the plan. dcml_buf_1 is the DCML gate of the architecture (P1 and P2 0.50/0.13 um on CLK, the pair N1 and N2 0.30/0.13 um, one bias device NB1 0.50/0.13 um on VBIAS over the clocked foot NF 0.50/0.13 um). ldcml_buf_1 is the same gate with P3 and P4 (0.15/0.13 um) cross-coupled across Y and Y_N. dcml_nand2_1 puts the A pair over the B pair:

| device | type | gate | drain | source | W/L (um) |
|---|---|---|---|---|---|
| P1, P2 | sg13_lv_pmos | CLK | Y_N, Y | VDD | 0.50 / 0.13 |
| N1 | sg13_lv_nmos | A | Y | MID | 0.30 / 0.13 |
| N2 | sg13_lv_nmos | A_N | Y_N | MID | 0.30 / 0.13 |
| N3 | sg13_lv_nmos | B | MID | TAIL | 0.30 / 0.13 |
| N4 | sg13_lv_nmos | B_N | Y_N | TAIL | 0.30 / 0.13 |
| NB1 | sg13_lv_nmos | VBIAS | TAIL | FOOT | 0.50 / 0.13 |
| NF | sg13_lv_nmos | CLK | FOOT | VSS | 0.50 / 0.13 |

With legal inputs only the path through N1 and N3 reaches Y, so Y falls exactly when A = B = 1 and Y = !(A & B) in steady state.

All gates share one ideal clock at 500 MHz with 20 ps edges, high (evaluate) for 1 ns in each 2 ns cycle. VBIAS is 0.7 V. The ideal dual-rail inputs are full-rail sources that change 0.5 ns into precharge, with the complement made by a behavioural source. The last gate of every circuit drives one more dcml_buf_1 as its load. We add no wiring capacitance and use no extracted netlists. Figures are taken 20 ps before CLK starts to fall, and times are counted from the start of the rising CLK edge. The corners are those of the specification (tt at 1.20 V and 25 C, ss at 1.08 V and 125 C).

## Case 1: the NAND tree fed from precharged stages

`studies/review/nand2_tree.sp` holds six NAND trees on the same clock. One is fed from the ideal inputs for reference. The other five get A and B through chains of dcml_buf_1 (2, 3 or 4 buffers on each input, and the unequal pairs 2 and 4, 4 and 2), so that each input pair starts evaluate with both pins high and one pin falls later. Four cycles apply (A, B) = (1, 1), (0, 1), (1, 0) and (0, 0) after one settling cycle.

The first table gives Y - Y_N over VDD for every input value. None falls short of 0.30 VDD, and only A = B = 1 ever has the wrong sign.

| corner | buffers before A, B | A, B = 0, 0 | 0, 1 | 1, 0 | 1, 1 |
|---|---|---|---|---|---|
| tt | ideal | +0.84 | +0.84 | +0.83 | -0.88 |
| tt | 2, 2 | +0.69 | +0.68 | +0.55 | -0.48 |
| tt | 3, 3 | +0.68 | +0.67 | +0.53 | -0.43 |
| tt | 4, 4 | +0.66 | +0.66 | +0.53 | -0.37 |
| tt | 2, 4 | +0.68 | +0.68 | +0.48 | -0.39 |
| tt | 4, 2 | +0.67 | +0.63 | +0.59 | -0.46 |
| ss | ideal | +0.88 | +0.88 | +0.86 | -0.91 |
| ss | 2, 2 | +0.73 | +0.72 | +0.60 | -0.51 |
| ss | 3, 3 | +0.72 | +0.71 | +0.58 | -0.44 |
| ss | 4, 4 | +0.70 | +0.70 | +0.57 | -0.40 |
| ss | 2, 4 | +0.72 | +0.72 | +0.52 | -0.41 |
| ss | 4, 2 | +0.71 | +0.67 | +0.64 | -0.48 |

The second table follows A = B = 1, where Y must fall. The wrong-way peak is the largest positive Y - Y_N during evaluate, and "right sign from" is the last zero crossing of Y - Y_N.

| corner | buffers before A, B | Y - Y_N (V) | over VDD | Y_N (V) | wrong-way peak (mV) | at (ps) | right sign from (ps) |
|---|---|---|---|---|---|---|---|
| tt | ideal | -1.054 | -0.88 | 1.054 | 35 | 20 | 69 |
| tt | 2, 2 | -0.582 | -0.48 | 0.582 | 158 | 69 | 111 |
| tt | 3, 3 | -0.511 | -0.43 | 0.511 | 189 | 81 | 135 |
| tt | 4, 4 | -0.448 | -0.37 | 0.448 | 216 | 94 | 172 |
| tt | 2, 4 | -0.463 | -0.39 | 0.463 | 198 | 83 | 144 |
| tt | 4, 2 | -0.553 | -0.46 | 0.553 | 157 | 73 | 129 |
| ss | ideal | -0.984 | -0.91 | 0.984 | 36 | 20 | 86 |
| ss | 2, 2 | -0.549 | -0.51 | 0.549 | 161 | 88 | 148 |
| ss | 3, 3 | -0.478 | -0.44 | 0.478 | 193 | 105 | 186 |
| ss | 4, 4 | -0.436 | -0.40 | 0.437 | 220 | 121 | 258 |
| ss | 2, 4 | -0.446 | -0.41 | 0.446 | 204 | 108 | 200 |
| ss | 4, 2 | -0.522 | -0.48 | 0.522 | 160 | 94 | 176 |

The case holds at both corners. While all four inputs are still high, N4 steers about half of the tail current straight into Y_N and N2 adds part of the rest, so Y_N falls first by 157 to 220 mV and Y only takes over once A_N and B_N have drooped, 111 to 258 ps into evaluate. The ideal reference also moves the wrong way by 35 mV, but only on the clock edge, which couples more onto Y (it carries one drain fewer than Y_N), and it has the right sign from 69 ps (tt) and 86 ps (ss).

The wrong start does not cost the sign or the specification's swing of a single tree. The worst case, 4 buffers on each input, still keeps 0.37 VDD at tt and 0.40 VDD at ss. What it does cost is the high side: the charge that Y_N loses before the tree turns leaves it at 0.44 to 0.58 V, about the level of stages 5 to 7 in case 2, and at ss with 4 buffers on each input it is 0.437 V, just below the 0.447 V NMOS threshold that the plan gives for ss. A stage driven from this output therefore starts from the state of a deep DCML stage.

## Case 2: droop through LDCML stages

`studies/review/mixed_chain.sp` holds four chains on the same clock, all fed from one ideal input that is 1 in the first measured cycle and 0 in the second. The chain of the review case has three DCML stages before each LDCML and is 16 stages long, so its first 8 stages are the case's DCML x3, LDCML, DCML x3, LDCML with stage 9 as their load. The other three chains put two, one or no DCML stages before each LDCML (16, 16 and 32 stages) to find how deep one evaluate phase can go.

The table gives every stage of the three-DCML chain. High and low are the outputs that should be high and low for the input value, and each figure is the worse of the two cycles. "0.30 VDD at" is the time at which Y - Y_N first reaches 0.30 VDD with the right sign.

| stage | kind | tt diff over VDD | tt high (V) | tt low (V) | tt 0.30 VDD at (ps) | ss diff over VDD | ss high (V) | ss low (V) | ss 0.30 VDD at (ps) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | DCML | +0.84 | 1.008 | 0.000 | 77 | +0.88 | 0.952 | 0.000 | 95 |
| 2 | DCML | +0.59 | 0.712 | 0.000 | 95 | +0.63 | 0.677 | 0.000 | 117 |
| 3 | DCML | +0.56 | 0.670 | 0.000 | 116 | +0.59 | 0.635 | 0.000 | 146 |
| 4 | LDCML | +1.00 | 1.200 | 0.000 | 146 | +1.00 | 1.080 | 0.000 | 194 |
| 5 | DCML | +0.42 | 0.509 | 0.000 | 159 | +0.44 | 0.475 | 0.000 | 213 |
| 6 | DCML | +0.40 | 0.481 | -0.001 | 247 | +0.43 | 0.466 | 0.005 | 399 |
| 7 | DCML | +0.38 | 0.457 | 0.002 | 499 | +0.33 | 0.442 | 0.082 | 844 |
| 8 | LDCML | +0.85 | 1.200 | 0.176 | 277 | +0.73 | 1.078 | 0.285 | 470 |
| 9 | DCML | +0.22 | 0.269 | 0.000 | never | +0.25 | 0.272 | 0.000 | never |
| 10 | DCML | -0.01 | 0.419 | 0.427 | never | -0.01 | 0.408 | 0.419 | never |
| 11 | DCML | -0.04 | 0.253 | 0.298 | never | -0.04 | 0.267 | 0.312 | never |
| 12 | LDCML | -0.12 | 0.721 | 0.859 | never | -0.01 | 0.620 | 0.633 | never |
| 13 | DCML | +0.00 | 0.001 | 0.001 | never | +0.00 | 0.002 | 0.002 | never |
| 14 | DCML | +0.00 | 0.415 | 0.415 | never | +0.00 | 0.401 | 0.401 | never |
| 15 | DCML | +0.00 | 0.309 | 0.309 | never | +0.00 | 0.306 | 0.306 | never |
| 16 | LDCML | +0.00 | 0.774 | 0.774 | never | +0.00 | 0.632 | 0.632 | never |

The case holds at both corners. The first LDCML restores its own outputs to both rails, but it does not give the stages after it a fresh start. Its outputs stay both high until it resolves (146 ps at tt, 194 ps at ss), so stages 5 to 7 integrate a common-mode input for longer than stages 1 to 3 did and keep a high side of only 0.44 to 0.51 V, against 0.64 to 1.01 V before the LDCML. Stage 8 still resolves the right sign (0.85 VDD at tt, 0.73 VDD at ss) with its high side at the rail, but its input's high side is near the NMOS threshold, so its low side has only reached 0.18 V (tt) and 0.29 V (ss) when CLK falls. Its successor starts from an even longer common-mode phase and reaches only 0.22 VDD (tt) and 0.25 VDD (ss), and from stage 10 on the sign is lost.

The second table gives, for each chain and corner, the deepest stage up to which every stage keeps at least 0.30 VDD, and the last LDCML within that depth. We count an LDCML as at the rails when its high side is at least 0.95 VDD and its low side at most 0.05 VDD.

| DCML before each LDCML | corner | deepest stage with every stage at least 0.30 VDD | last LDCML in that depth | its diff over VDD | its high (V) | its low (V) | at the rails |
|---|---|---|---|---|---|---|---|
| 3 | tt | 8 | 8 | +0.85 | 1.200 | 0.176 | no |
| 3 | ss | 8 | 8 | +0.73 | 1.078 | 0.285 | no |
| 2 | tt | 7 | 6 | +1.00 | 1.200 | 0.000 | yes |
| 2 | ss | 7 | 6 | +0.99 | 1.080 | 0.013 | yes |
| 1 | tt | 8 | 8 | +0.69 | 1.200 | 0.375 | no |
| 1 | ss | 8 | 8 | +0.53 | 1.024 | 0.450 | no |
| 0 | tt | 32 or more | 32 | +1.00 | 1.200 | 0.001 | yes |
| 0 | ss | 20 | 20 | +0.60 | 0.806 | 0.162 | no |

With three DCML stages before each LDCML, the largest depth that keeps 0.30 VDD at the last stage at both corners is 8 stages, exactly the chain of the review case, and its last LDCML reaches the high rail but not the low one. Fewer DCML stages per LDCML do not help, because every DCML stage that follows an LDCML suffers the same late start (7 stages with two, 8 with one). Only a chain of LDCML stages alone stays at the rails stage after stage, and then the depth is set by the evaluate time (20 stages at ss, at least 32 at tt).

## What was run

Both decks ran at tt and ss with one command, `make review`, which runs `studies/review/run.sh` into `build/review` and writes the tables above there. It took 58 s with the four ngspice runs side by side, and a second run from a clean folder gave the same tables.

The script copies the kit's `.spiceinit` into each corner's folder, adds `set num_threads=1`, sets `PDK=ihp-sg13g2` and makes the ss copy of each deck by replacing its `.lib` section, supply and temperature. ngspice-45 ran each deck with `ngspice -b` on one thread, with a 2 ps maximum step. A run of the NAND deck at tt with a 0.5 ps step changed no figure by more than 1 mV or 1 ps.

These are schematic runs only. There is no extraction, no wiring capacitance, no mismatch and no corner other than tt and ss. The clock is an ideal source rather than inv_1 or buf_4, the inputs are ideal, VBIAS is 0.7 V only, and the clock is 500 MHz only. The NAND output drives one dcml_buf_1 and was not followed further, and no chain ended in dr2cmos_1.
