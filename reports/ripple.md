# Ripple check

Written by `make ripple` (`char/ripple.tcl`). Each row compares the latest arrival that OpenSTA gives from our Liberty at a stage's output with the time at which the extracted chain's differential output first reaches 0.30 VDD in ngspice, both after the rising clock edge. The data arcs of the Liberty run between differential events, from the input pair's difference reaching 0.30 VDD to the output pair's. Value 1 is the phase in which A_N falls (Y_N falls down the chain), value 0 the one in which A falls. D is dcml_buf_1 and L ldcml_buf_1; each chain drives one more stage. STA must never be early at a depth that the depth rule allows (4 stages per evaluate phase, at most 3 DCML stages before an LDCML, `char/depth_rule.txt`). The depths past it are reported and not gated.

## tt

| chain | depth | value | ngspice (ps) | OpenSTA (ps) | OpenSTA / ngspice | |
|---|---:|---:|---:|---:|---:|---|
| DDDLDD | 1 | 1 | 125.8 | 143.6 | 1.14 |  |
| DDDLDD | 1 | 0 | 94.4 | 143.8 | 1.52 |  |
| DDDLDD | 2 | 1 | 162.8 | 180.6 | 1.11 |  |
| DDDLDD | 2 | 0 | 126.3 | 181.1 | 1.43 |  |
| DDDLDD | 3 | 1 | 203.8 | 217.9 | 1.07 |  |
| DDDLDD | 3 | 0 | 153.4 | 220.8 | 1.44 |  |
| DDDLDD | 4 | 1 | 282.0 | 285.7 | 1.01 |  |
| DDDLDD | 4 | 0 | 197.4 | 284.6 | 1.44 |  |
| DDDLDD | 5 | 1 | 299.1 | 307.8 | 1.03 | past the rule |
| DDDLDD | 5 | 0 | 203.4 | 306.4 | 1.51 | past the rule |
| DDDLDD | 6 | 1 | never | 344.8 | | wrong sign, past the rule |
| DDDLDD | 6 | 0 | 310.3 | 343.7 | 1.11 | past the rule |
| DDLDDL | 1 | 1 | 125.4 | 143.6 | 1.15 |  |
| DDLDDL | 1 | 0 | 94.4 | 143.8 | 1.52 |  |
| DDLDDL | 2 | 1 | 166.2 | 180.9 | 1.09 |  |
| DDLDDL | 2 | 0 | 126.4 | 183.6 | 1.45 |  |
| DDLDDL | 3 | 1 | 227.9 | 248.6 | 1.09 |  |
| DDLDDL | 3 | 0 | 176.1 | 247.3 | 1.40 |  |
| DDLDDL | 4 | 1 | 243.3 | 270.8 | 1.11 |  |
| DDLDDL | 4 | 0 | 187.3 | 269.2 | 1.44 |  |
| DDLDDL | 5 | 1 | never | 308.1 | | wrong sign, past the rule |
| DDLDDL | 5 | 0 | 239.2 | 309.0 | 1.29 | past the rule |
| DDLDDL | 6 | 1 | never | 376.0 | | wrong sign, past the rule |
| DDLDDL | 6 | 0 | 253.9 | 374.9 | 1.48 | past the rule |
| DLDLDL | 1 | 1 | 128.9 | 144.1 | 1.12 |  |
| DLDLDL | 1 | 0 | 95.2 | 148.0 | 1.55 |  |
| DLDLDL | 2 | 1 | 194.3 | 211.8 | 1.09 |  |
| DLDLDL | 2 | 0 | 152.9 | 211.7 | 1.39 |  |
| DLDLDL | 3 | 1 | 210.8 | 234.2 | 1.11 |  |
| DLDLDL | 3 | 0 | 166.9 | 236.1 | 1.41 |  |
| DLDLDL | 4 | 1 | 320.8 | 301.9 | 0.94 | early |
| DLDLDL | 4 | 0 | 209.7 | 299.9 | 1.43 |  |
| DLDLDL | 5 | 1 | 336.0 | 324.3 | 0.97 | early, past the rule |
| DLDLDL | 5 | 0 | 216.2 | 324.3 | 1.50 | past the rule |
| DLDLDL | 6 | 1 | never | 392.3 | | wrong sign, past the rule |
| DLDLDL | 6 | 0 | 298.0 | 390.2 | 1.31 | past the rule |
| LLLLLL | 1 | 1 | 158.4 | 166.5 | 1.05 |  |
| LLLLLL | 1 | 0 | 119.7 | 170.9 | 1.43 |  |
| LLLLLL | 2 | 1 | 201.6 | 219.7 | 1.09 |  |
| LLLLLL | 2 | 0 | 161.6 | 222.5 | 1.38 |  |
| LLLLLL | 3 | 1 | 236.1 | 273.0 | 1.16 |  |
| LLLLLL | 3 | 0 | 190.7 | 274.1 | 1.44 |  |
| LLLLLL | 4 | 1 | 275.4 | 326.2 | 1.18 |  |
| LLLLLL | 4 | 0 | 217.2 | 325.8 | 1.50 |  |
| LLLLLL | 5 | 1 | 329.5 | 379.4 | 1.15 | past the rule |
| LLLLLL | 5 | 0 | 242.0 | 377.4 | 1.56 | past the rule |
| LLLLLL | 6 | 1 | 439.5 | 432.7 | 0.98 | early, past the rule |
| LLLLLL | 6 | 0 | 267.0 | 429.1 | 1.61 | past the rule |

Least pessimism at tt at depths 1 to 4: 0.94 (DLDLDL, depth 4, value 1).
At tt past the rule a stage never reaches 0.30 VDD of the right sign in its evaluate phase (first: DDDLDD, depth 6, value 1).

## ss

| chain | depth | value | ngspice (ps) | OpenSTA (ps) | OpenSTA / ngspice | |
|---|---:|---:|---:|---:|---:|---|
| DDDLDD | 1 | 1 | 171.2 | 192.4 | 1.12 |  |
| DDDLDD | 1 | 0 | 127.3 | 192.8 | 1.51 |  |
| DDDLDD | 2 | 1 | 226.6 | 267.3 | 1.18 |  |
| DDDLDD | 2 | 0 | 173.2 | 268.0 | 1.55 |  |
| DDDLDD | 3 | 1 | 301.8 | 342.5 | 1.13 |  |
| DDDLDD | 3 | 0 | 219.8 | 346.3 | 1.58 |  |
| DDDLDD | 4 | 1 | 520.8 | 456.1 | 0.88 | early |
| DDDLDD | 4 | 0 | 319.8 | 454.0 | 1.42 |  |
| DDDLDD | 5 | 1 | never | 512.2 | | wrong sign, past the rule |
| DDDLDD | 5 | 0 | 327.6 | 509.5 | 1.56 | past the rule |
| DDDLDD | 6 | 1 | never | 587.0 | | wrong sign, past the rule |
| DDDLDD | 6 | 0 | 905.7 | 584.7 | 0.65 | early, past the rule |
| DDLDDL | 1 | 1 | 170.7 | 192.4 | 1.13 |  |
| DDLDDL | 1 | 0 | 127.3 | 192.8 | 1.51 |  |
| DDLDDL | 2 | 1 | 231.3 | 267.7 | 1.16 |  |
| DDLDDL | 2 | 0 | 173.9 | 271.1 | 1.56 |  |
| DDLDDL | 3 | 1 | 357.4 | 381.2 | 1.07 |  |
| DDLDDL | 3 | 0 | 261.7 | 378.8 | 1.45 |  |
| DDLDDL | 4 | 1 | 387.9 | 437.3 | 1.13 |  |
| DDLDDL | 4 | 0 | 290.1 | 434.3 | 1.50 |  |
| DDLDDL | 5 | 1 | never | 512.5 | | wrong sign, past the rule |
| DDLDDL | 5 | 0 | 502.2 | 512.7 | 1.02 | past the rule |
| DDLDDL | 6 | 1 | never | 626.4 | | wrong sign, past the rule |
| DDLDDL | 6 | 0 | 480.8 | 623.0 | 1.30 | past the rule |
| DLDLDL | 1 | 1 | 175.3 | 193.0 | 1.10 |  |
| DLDLDL | 1 | 0 | 128.7 | 198.0 | 1.54 |  |
| DLDLDL | 2 | 1 | 280.3 | 306.6 | 1.09 |  |
| DLDLDL | 2 | 0 | 213.5 | 305.7 | 1.43 |  |
| DLDLDL | 3 | 1 | 309.7 | 363.0 | 1.17 |  |
| DLDLDL | 3 | 0 | 246.3 | 364.3 | 1.48 |  |
| DLDLDL | 4 | 1 | 710.1 | 476.6 | 0.67 | early |
| DLDLDL | 4 | 0 | 358.6 | 472.0 | 1.32 |  |
| DLDLDL | 5 | 1 | never | 533.0 | | wrong sign, past the rule |
| DLDLDL | 5 | 0 | 360.7 | 530.7 | 1.47 | past the rule |
| DLDLDL | 6 | 1 | never | 646.9 | | wrong sign, past the rule |
| DLDLDL | 6 | 0 | 762.0 | 641.0 | 0.84 | early, past the rule |
| LLLLLL | 1 | 1 | 214.8 | 222.3 | 1.04 |  |
| LLLLLL | 1 | 0 | 161.1 | 227.8 | 1.41 |  |
| LLLLLL | 2 | 1 | 293.6 | 317.7 | 1.08 |  |
| LLLLLL | 2 | 0 | 233.2 | 319.8 | 1.37 |  |
| LLLLLL | 3 | 1 | 363.3 | 413.2 | 1.14 |  |
| LLLLLL | 3 | 0 | 290.2 | 411.9 | 1.42 |  |
| LLLLLL | 4 | 1 | 449.1 | 508.6 | 1.13 |  |
| LLLLLL | 4 | 0 | 352.1 | 504.0 | 1.43 |  |
| LLLLLL | 5 | 1 | 562.8 | 604.1 | 1.07 | past the rule |
| LLLLLL | 5 | 0 | 411.3 | 596.0 | 1.45 | past the rule |
| LLLLLL | 6 | 1 | 748.7 | 699.5 | 0.93 | early, past the rule |
| LLLLLL | 6 | 0 | 473.0 | 688.1 | 1.45 | past the rule |

Least pessimism at ss at depths 1 to 4: 0.67 (DLDLDL, depth 4, value 1).
At ss past the rule a stage never reaches 0.30 VDD of the right sign in its evaluate phase (first: DDDLDD, depth 5, value 1).

