# Least CLK-high pulse of dr2cmos_1

Written by `make exit-pulse` (`studies/exit/pulse.tcl`) from ngspice runs on the netlist of `signoff extract signoff/ibcel.toml dr2cmos_1` and the Liberty that `make lib` writes for each corner.

The pair is held at a legal value while CLK rises from a Q of the other value (a nodeset) and stays high for the pulse, with a straight ramp of the table's slew at both edges. Q carries one of the Liberty's own loads up to its `max_capacitance` and is read once CLK has fallen and twice the Liberty's CLK to Q delay has passed, plus 1 ns. Each point is first run with the Liberty's `min_pulse_width`, which must capture both values, and then bisected between 0 and 4 ns for the least pulse that does, to within 4 ps. The table gives that least pulse for a 1 and for a 0, in ps, and marks a point where the Liberty's pulse lost a value.

## tt, 1.2 V, 25 C

| Q load (fF) | CLK slew 18.6 ps | CLK slew 80 ps | CLK slew 200 ps | CLK slew 300 ps |
|---:|---:|---:|---:|---:|
| Liberty min_pulse_width | 250 | 257 | 284 | 309 |
| 1 | 207 / 250 | 219 / 258 | 254 / 285 | 277 / 309 |
| 23.4 | 207 / 238 | 219 / 246 | 250 / 277 | 277 / 301 |
| 39 | 207 / 238 | 219 / 246 | 250 / 277 | 277 / 301 |
| 64.8 | 207 / 238 | 219 / 246 | 250 / 273 | 277 / 301 |
| 108 | 207 / 234 | 219 / 246 | 250 / 273 | 277 / 301 |
| 180 | 207 / 234 | 219 / 246 | 250 / 273 | 277 / 297 |
| 300 | 207 / 234 | 219 / 246 | 250 / 273 | 277 / 297 |

At tt the Liberty's pulse kept both values at every point, and the longest least pulse is 309 ps.

## ss, 1.08 V, 125 C

| Q load (fF) | CLK slew 18.6 ps | CLK slew 80 ps | CLK slew 200 ps | CLK slew 300 ps |
|---:|---:|---:|---:|---:|
| Liberty min_pulse_width | 432 | 439 | 465 | 495 |
| 1 | 359 / 434 | 371 / 441 | 406 / 465 | 441 / 496 |
| 23.4 | 359 / 414 | 371 / 422 | 406 / 449 | 441 / 480 |
| 39 | 359 / 410 | 371 / 418 | 406 / 449 | 441 / 480 |
| 64.8 | 359 / 410 | 371 / 418 | 406 / 445 | 441 / 480 |
| 108 | 359 / 410 | 371 / 418 | 406 / 445 | 441 / 477 |
| 180 | 359 / 406 | 371 / 418 | 406 / 445 | 441 / 477 |
| 300 | 359 / 406 | 371 / 418 | 406 / 445 | 441 / 477 |

At ss the Liberty's pulse kept both values at every point, and the longest least pulse is 496 ps.
