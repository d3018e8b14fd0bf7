# Least CLK-high pulse of dr2cmos_1

Written by `make exit-pulse` (`studies/exit/pulse.tcl`) from ngspice runs on the netlist of `signoff extract signoff/ibcel.toml dr2cmos_1` and the Liberty that `make lib` writes for each corner.

The pair is held at a legal value while CLK rises from a Q of the other value (a nodeset) and stays high for the pulse, with a straight ramp of the table's slew at both edges. Q carries one of the Liberty's own loads up to its `max_capacitance` and is read once CLK has fallen and twice the Liberty's CLK to Q delay has passed, plus 1 ns. Each point is first run with the Liberty's `min_pulse_width`, which must capture both values, and then bisected between 0 and 4 ns for the least pulse that does, to within 4 ps. The table gives that least pulse for a 1 and for a 0, in ps, and marks a point where the Liberty's pulse lost a value.

## tt, 1.2 V, 25 C

| Q load (fF) | CLK slew 18.6 ps | CLK slew 80 ps | CLK slew 200 ps | CLK slew 300 ps |
|---:|---:|---:|---:|---:|
| Liberty min_pulse_width | 213 | 225 | 257 | 282 |
| 1 | 215 / 203 | 227 / 215 | 258 / 250 | 285 / 273 |
| 23.4 | 484 / 348, lost | 484 / 344, lost | 488 / 332, lost | 496 / 336, lost |
| 39 | 656 / 480, lost | 656 / 477, lost | 656 / 465, lost | 660 / 453, lost |
| 64.8 | 926 / 719, lost | 926 / 715, lost | 926 / 699, lost | 930 / 691, lost |
| 108 | 1375 / 1133, lost | 1371 / 1129, lost | 1371 / 1113, lost | 1375 / 1105, lost |
| 180 | 2105 / 1840, lost | 2105 / 1836, lost | 2102 / 1820, lost | 2105 / 1813, lost |
| 300 | 3309 / 3043, lost | 3305 / 3043, lost | 3305 / 3027, lost | 3305 / 3020, lost |

At tt the Liberty's pulse lost a value at 24 of 28 points, and the longest least pulse is 3309 ps.

## ss, 1.08 V, 125 C

| Q load (fF) | CLK slew 18.6 ps | CLK slew 80 ps | CLK slew 200 ps | CLK slew 300 ps |
|---:|---:|---:|---:|---:|
| Liberty min_pulse_width | 373 | 385 | 417 | 451 |
| 1 | 375 / 355 | 387 / 367 | 418 / 402 | 453 / 438 |
| 23.4 | 828 / 590, lost | 828 / 590, lost | 828 / 578, lost | 832 / 574, lost |
| 39 | 1109 / 816, lost | 1109 / 816, lost | 1109 / 805, lost | 1113 / 793, lost |
| 64.8 | 1563 / 1215, lost | 1563 / 1215, lost | 1563 / 1203, lost | 1563 / 1191, lost |
| 108 | 2297 / 1910, lost | 2297 / 1910, lost | 2297 / 1898, lost | 2297 / 1891, lost |
| 180 | 3496 / 3105, lost | 3496 / 3109, lost | 3496 / 3098, lost | 3496 / 3090, lost |
| 300 | over 4000 / over 4000, lost | over 4000 / over 4000, lost | over 4000 / over 4000, lost | over 4000 / over 4000, lost |

At ss the Liberty's pulse lost a value at 24 of 28 points, and the longest least pulse is over 4000 ps.
