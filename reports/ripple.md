# Ripple check

Written by `make ripple` (`char/ripple.tcl`). Each row compares the latest arrival that OpenSTA gives from our Liberty at a stage's output with the time at which the extracted chain's differential output first reaches 0.30 VDD in ngspice, both after the rising clock edge. The data arcs of the Liberty run between differential events, from the input pair's difference reaching 0.30 VDD to the output pair's. Value 1 is the phase in which A_N falls (Y_N falls down the chain), value 0 the one in which A falls. D is dcml_buf_1 and L ldcml_buf_1; each chain drives one more stage. STA must never be early at a depth that the depth rule allows (5 stages per evaluate phase, at most 3 DCML stages before an LDCML, `char/depth_rule.txt`). The depths past it are reported and not gated.

## tt

| chain | depth | value | ngspice (ps) | OpenSTA (ps) | OpenSTA / ngspice | |
|---|---:|---:|---:|---:|---:|---|
| DDDLDDD | 1 | 1 | 124.9 | 175.2 | 1.40 |  |
| DDDLDDD | 1 | 0 | 99.7 | 165.3 | 1.66 |  |
| DDDLDDD | 2 | 1 | 160.9 | 213.6 | 1.33 |  |
| DDDLDDD | 2 | 0 | 129.6 | 206.9 | 1.60 |  |
| DDDLDDD | 3 | 1 | 186.1 | 249.3 | 1.34 |  |
| DDDLDDD | 3 | 0 | 156.3 | 249.9 | 1.60 |  |
| DDDLDDD | 4 | 1 | 258.0 | 320.6 | 1.24 |  |
| DDDLDDD | 4 | 0 | 210.3 | 315.8 | 1.50 |  |
| DDDLDDD | 5 | 1 | 287.8 | 343.7 | 1.19 |  |
| DDDLDDD | 5 | 0 | 213.2 | 338.2 | 1.59 |  |
| DDDLDDD | 6 | 1 | never | 382.0 | | wrong sign, past the rule |
| DDDLDDD | 6 | 0 | 237.7 | 379.8 | 1.60 | past the rule |
| DDDLDDD | 7 | 1 | never | 420.4 | | wrong sign, past the rule |
| DDDLDDD | 7 | 0 | 247.6 | 421.5 | 1.70 | past the rule |
| DDLDDLD | 1 | 1 | 124.4 | 175.2 | 1.41 |  |
| DDLDDLD | 1 | 0 | 99.9 | 165.3 | 1.66 |  |
| DDLDDLD | 2 | 1 | 159.1 | 210.9 | 1.33 |  |
| DDLDDLD | 2 | 0 | 129.9 | 208.2 | 1.60 |  |
| DDLDDLD | 3 | 1 | 227.1 | 282.2 | 1.24 |  |
| DDLDDLD | 3 | 0 | 187.5 | 274.1 | 1.46 |  |
| DDLDDLD | 4 | 1 | 252.9 | 305.3 | 1.21 |  |
| DDLDDLD | 4 | 0 | 193.2 | 296.5 | 1.53 |  |
| DDLDDLD | 5 | 1 | 370.5 | 341.0 | 0.92 | early |
| DDLDDLD | 5 | 0 | 217.2 | 339.5 | 1.56 |  |
| DDLDDLD | 6 | 1 | 559.0 | 412.3 | 0.74 | early, past the rule |
| DDLDDLD | 6 | 0 | 257.0 | 405.3 | 1.58 | past the rule |
| DDLDDLD | 7 | 1 | never | 435.3 | | wrong sign, past the rule |
| DDLDDLD | 7 | 0 | 246.5 | 427.7 | 1.74 | past the rule |
| DLDLDLD | 1 | 1 | 125.7 | 170.2 | 1.35 |  |
| DLDLDLD | 1 | 0 | 99.1 | 167.5 | 1.69 |  |
| DLDLDLD | 2 | 1 | 198.3 | 241.5 | 1.22 |  |
| DLDLDLD | 2 | 0 | 162.3 | 233.4 | 1.44 |  |
| DLDLDLD | 3 | 1 | 208.1 | 261.8 | 1.26 |  |
| DLDLDLD | 3 | 0 | 171.5 | 257.1 | 1.50 |  |
| DLDLDLD | 4 | 1 | 280.1 | 333.1 | 1.19 |  |
| DLDLDLD | 4 | 0 | 217.2 | 323.0 | 1.49 |  |
| DLDLDLD | 5 | 1 | 302.5 | 353.4 | 1.17 |  |
| DLDLDLD | 5 | 0 | 224.5 | 346.7 | 1.54 |  |
| DLDLDLD | 6 | 1 | never | 424.7 | | wrong sign, past the rule |
| DLDLDLD | 6 | 0 | 273.2 | 412.6 | 1.51 | past the rule |
| DLDLDLD | 7 | 1 | never | 447.8 | | wrong sign, past the rule |
| DLDLDLD | 7 | 0 | 255.7 | 434.9 | 1.70 | past the rule |
| LLLLLLL | 1 | 1 | 162.4 | 186.0 | 1.15 |  |
| LLLLLLL | 1 | 0 | 127.4 | 189.0 | 1.48 |  |
| LLLLLLL | 2 | 1 | 211.0 | 238.0 | 1.13 |  |
| LLLLLLL | 2 | 0 | 173.8 | 238.2 | 1.37 |  |
| LLLLLLL | 3 | 1 | 250.6 | 290.0 | 1.16 |  |
| LLLLLLL | 3 | 0 | 206.5 | 287.3 | 1.39 |  |
| LLLLLLL | 4 | 1 | 296.2 | 342.0 | 1.15 |  |
| LLLLLLL | 4 | 0 | 235.9 | 336.5 | 1.43 |  |
| LLLLLLL | 5 | 1 | 359.1 | 394.0 | 1.10 |  |
| LLLLLLL | 5 | 0 | 263.9 | 385.7 | 1.46 |  |
| LLLLLLL | 6 | 1 | 490.4 | 446.0 | 0.91 | early, past the rule |
| LLLLLLL | 6 | 0 | 290.6 | 434.9 | 1.50 | past the rule |
| LLLLLLL | 7 | 1 | never | 497.9 | | wrong sign, past the rule |
| LLLLLLL | 7 | 0 | 316.6 | 484.0 | 1.53 | past the rule |

Least pessimism at tt at depths 1 to 5: 0.92 (DDLDDLD, depth 5, value 1).
At tt past the rule a stage never reaches 0.30 VDD of the right sign in its evaluate phase (first: DDDLDDD, depth 6, value 1).

## ss

| chain | depth | value | ngspice (ps) | OpenSTA (ps) | OpenSTA / ngspice | |
|---|---:|---:|---:|---:|---:|---|
| DDDLDDD | 1 | 1 | 161.3 | 222.1 | 1.38 |  |
| DDDLDDD | 1 | 0 | 128.1 | 209.9 | 1.64 |  |
| DDDLDDD | 2 | 1 | 207.7 | 287.7 | 1.38 |  |
| DDDLDDD | 2 | 0 | 167.5 | 281.5 | 1.68 |  |
| DDDLDDD | 3 | 1 | 244.9 | 350.0 | 1.43 |  |
| DDDLDDD | 3 | 0 | 206.2 | 354.7 | 1.72 |  |
| DDDLDDD | 4 | 1 | 375.9 | 458.6 | 1.22 |  |
| DDDLDDD | 4 | 0 | 302.2 | 456.0 | 1.51 |  |
| DDDLDDD | 5 | 1 | 439.3 | 506.1 | 1.15 |  |
| DDDLDDD | 5 | 0 | 308.8 | 503.5 | 1.63 |  |
| DDDLDDD | 6 | 1 | never | 571.7 | | wrong sign, past the rule |
| DDDLDDD | 6 | 0 | 368.1 | 575.1 | 1.56 | past the rule |
| DDDLDDD | 7 | 1 | never | 637.4 | | wrong sign, past the rule |
| DDDLDDD | 7 | 0 | 369.1 | 646.7 | 1.75 | past the rule |
| DDLDDLD | 1 | 1 | 160.7 | 222.1 | 1.38 |  |
| DDLDDLD | 1 | 0 | 128.3 | 209.9 | 1.64 |  |
| DDLDDLD | 2 | 1 | 205.7 | 284.4 | 1.38 |  |
| DDLDDLD | 2 | 0 | 168.1 | 283.1 | 1.68 |  |
| DDLDDLD | 3 | 1 | 311.0 | 392.9 | 1.26 |  |
| DDLDDLD | 3 | 0 | 254.4 | 384.4 | 1.51 |  |
| DDLDDLD | 4 | 1 | 369.1 | 440.5 | 1.19 |  |
| DDLDDLD | 4 | 0 | 271.1 | 432.0 | 1.59 |  |
| DDLDDLD | 5 | 1 | 659.2 | 502.8 | 0.76 | early |
| DDLDDLD | 5 | 0 | 320.2 | 505.2 | 1.58 |  |
| DDLDDLD | 6 | 1 | never | 611.4 | | wrong sign, past the rule |
| DDLDDLD | 6 | 0 | 412.0 | 606.5 | 1.47 | past the rule |
| DDLDDLD | 7 | 1 | never | 658.9 | | wrong sign, past the rule |
| DDLDDLD | 7 | 0 | 374.2 | 654.0 | 1.75 | past the rule |
| DLDLDLD | 1 | 1 | 162.6 | 215.9 | 1.33 |  |
| DLDLDLD | 1 | 0 | 127.2 | 212.7 | 1.67 |  |
| DLDLDLD | 2 | 1 | 262.4 | 324.4 | 1.24 |  |
| DLDLDLD | 2 | 0 | 211.5 | 314.0 | 1.48 |  |
| DLDLDLD | 3 | 1 | 285.6 | 368.6 | 1.29 |  |
| DLDLDLD | 3 | 0 | 232.8 | 363.2 | 1.56 |  |
| DLDLDLD | 4 | 1 | 430.2 | 477.1 | 1.11 |  |
| DLDLDLD | 4 | 0 | 319.7 | 464.5 | 1.45 |  |
| DLDLDLD | 5 | 1 | 479.6 | 521.3 | 1.09 |  |
| DLDLDLD | 5 | 0 | 334.6 | 513.6 | 1.54 |  |
| DLDLDLD | 6 | 1 | never | 629.8 | | wrong sign, past the rule |
| DLDLDLD | 6 | 0 | 469.3 | 615.0 | 1.31 | past the rule |
| DLDLDLD | 7 | 1 | never | 677.4 | | wrong sign, past the rule |
| DLDLDLD | 7 | 0 | 400.0 | 662.5 | 1.66 | past the rule |
| LLLLLLL | 1 | 1 | 207.9 | 235.2 | 1.13 |  |
| LLLLLLL | 1 | 0 | 162.6 | 238.8 | 1.47 |  |
| LLLLLLL | 2 | 1 | 287.3 | 319.1 | 1.11 |  |
| LLLLLLL | 2 | 0 | 233.4 | 317.9 | 1.36 |  |
| LLLLLLL | 3 | 1 | 362.7 | 402.9 | 1.11 |  |
| LLLLLLL | 3 | 0 | 293.2 | 397.0 | 1.35 |  |
| LLLLLLL | 4 | 1 | 454.4 | 486.8 | 1.07 |  |
| LLLLLLL | 4 | 0 | 355.7 | 476.1 | 1.34 |  |
| LLLLLLL | 5 | 1 | 574.7 | 570.6 | 0.99 | early |
| LLLLLLL | 5 | 0 | 417.2 | 555.2 | 1.33 |  |
| LLLLLLL | 6 | 1 | 772.8 | 654.5 | 0.85 | early, past the rule |
| LLLLLLL | 6 | 0 | 478.4 | 634.3 | 1.33 | past the rule |
| LLLLLLL | 7 | 1 | never | 738.3 | | wrong sign, past the rule |
| LLLLLLL | 7 | 0 | 538.0 | 713.5 | 1.33 | past the rule |

Least pessimism at ss at depths 1 to 5: 0.76 (DDLDDLD, depth 5, value 1).
At ss past the rule a stage never reaches 0.30 VDD of the right sign in its evaluate phase (first: DDDLDDD, depth 6, value 1).

