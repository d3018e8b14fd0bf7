# Ripple check

Written by `make ripple` (`char/ripple.tcl`). Each row compares the latest arrival that OpenSTA gives from our Liberty at a stage's output with the time at which the extracted chain's differential output first reaches 0.30 VDD in ngspice, both after the rising clock edge. Value 1 is the phase in which A_N falls (Y_N falls down the chain), value 0 the one in which A falls. D is dcml_buf_1 and L ldcml_buf_1; each chain drives one more stage. STA must never be early.

## tt

| chain | depth | value | ngspice (ps) | OpenSTA (ps) | OpenSTA / ngspice | |
|---|---:|---:|---:|---:|---:|---|
| DDDLDDD | 1 | 1 | 124.9 | 175.2 | 1.40 |  |
| DDDLDDD | 1 | 0 | 99.7 | 165.3 | 1.66 |  |
| DDDLDDD | 2 | 1 | 160.9 | 200.8 | 1.25 |  |
| DDDLDDD | 2 | 0 | 129.6 | 195.9 | 1.51 |  |
| DDDLDDD | 3 | 1 | 186.1 | 222.1 | 1.19 |  |
| DDDLDDD | 3 | 0 | 156.3 | 228.6 | 1.46 |  |
| DDDLDDD | 4 | 1 | 258.0 | 271.8 | 1.05 |  |
| DDDLDDD | 4 | 0 | 210.3 | 272.4 | 1.30 |  |
| DDDLDDD | 5 | 1 | 287.8 | 271.2 | 0.94 | early |
| DDDLDDD | 5 | 0 | 213.2 | 271.5 | 1.27 |  |
| DDDLDDD | 6 | 1 | never | 296.8 | | wrong sign |
| DDDLDDD | 6 | 0 | 237.7 | 302.1 | 1.27 |  |
| DDDLDDD | 7 | 1 | never | 322.4 | | wrong sign |
| DDDLDDD | 7 | 0 | 247.6 | 332.8 | 1.34 |  |
| DDLDDLD | 1 | 1 | 124.4 | 175.2 | 1.41 |  |
| DDLDDLD | 1 | 0 | 99.9 | 165.3 | 1.66 |  |
| DDLDDLD | 2 | 1 | 159.1 | 196.5 | 1.24 |  |
| DDLDDLD | 2 | 0 | 129.9 | 198.0 | 1.52 |  |
| DDLDDLD | 3 | 1 | 227.1 | 246.2 | 1.08 |  |
| DDLDDLD | 3 | 0 | 187.5 | 241.7 | 1.29 |  |
| DDLDDLD | 4 | 1 | 252.9 | 245.6 | 0.97 | early |
| DDLDDLD | 4 | 0 | 193.2 | 240.8 | 1.25 |  |
| DDLDDLD | 5 | 1 | 370.5 | 266.9 | 0.72 | early |
| DDLDDLD | 5 | 0 | 217.2 | 273.5 | 1.26 |  |
| DDLDDLD | 6 | 1 | 559.0 | 316.6 | 0.57 | early |
| DDLDDLD | 6 | 0 | 257.0 | 317.3 | 1.23 |  |
| DDLDDLD | 7 | 1 | never | 316.0 | | wrong sign |
| DDLDDLD | 7 | 0 | 246.5 | 316.4 | 1.28 |  |
| DLDLDLD | 1 | 1 | 125.7 | 170.2 | 1.35 |  |
| DLDLDLD | 1 | 0 | 99.1 | 167.5 | 1.69 |  |
| DLDLDLD | 2 | 1 | 198.3 | 219.9 | 1.11 |  |
| DLDLDLD | 2 | 0 | 162.3 | 211.3 | 1.30 |  |
| DLDLDLD | 3 | 1 | 208.1 | 214.9 | 1.03 |  |
| DLDLDLD | 3 | 0 | 171.5 | 212.5 | 1.24 |  |
| DLDLDLD | 4 | 1 | 280.1 | 264.6 | 0.94 | early |
| DLDLDLD | 4 | 0 | 217.2 | 256.2 | 1.18 |  |
| DLDLDLD | 5 | 1 | 302.5 | 259.5 | 0.86 | early |
| DLDLDLD | 5 | 0 | 224.5 | 257.4 | 1.15 |  |
| DLDLDLD | 6 | 1 | never | 309.3 | | wrong sign |
| DLDLDLD | 6 | 0 | 273.2 | 301.2 | 1.10 |  |
| DLDLDLD | 7 | 1 | never | 308.7 | | wrong sign |
| DLDLDLD | 7 | 0 | 255.7 | 300.3 | 1.17 |  |
| LLLLLLL | 1 | 1 | 162.4 | 186.0 | 1.15 |  |
| LLLLLLL | 1 | 0 | 127.4 | 189.0 | 1.48 |  |
| LLLLLLL | 2 | 1 | 211.0 | 204.4 | 0.97 | early |
| LLLLLLL | 2 | 0 | 173.8 | 204.5 | 1.18 |  |
| LLLLLLL | 3 | 1 | 250.6 | 222.8 | 0.89 | early |
| LLLLLLL | 3 | 0 | 206.5 | 220.1 | 1.07 |  |
| LLLLLLL | 4 | 1 | 296.2 | 241.2 | 0.81 | early |
| LLLLLLL | 4 | 0 | 235.9 | 235.6 | 1.00 | early |
| LLLLLLL | 5 | 1 | 359.1 | 259.6 | 0.72 | early |
| LLLLLLL | 5 | 0 | 263.9 | 251.2 | 0.95 | early |
| LLLLLLL | 6 | 1 | 490.4 | 278.0 | 0.57 | early |
| LLLLLLL | 6 | 0 | 290.6 | 266.7 | 0.92 | early |
| LLLLLLL | 7 | 1 | never | 296.4 | | wrong sign |
| LLLLLLL | 7 | 0 | 316.6 | 282.3 | 0.89 | early |

At tt a stage never reaches 0.30 VDD of the right sign in its evaluate phase (first: DDDLDDD, depth 6, value 1).

## ss

| chain | depth | value | ngspice (ps) | OpenSTA (ps) | OpenSTA / ngspice | |
|---|---:|---:|---:|---:|---:|---|
| DDDLDDD | 1 | 1 | 161.3 | 222.1 | 1.38 |  |
| DDDLDDD | 1 | 0 | 128.1 | 209.9 | 1.64 |  |
| DDDLDDD | 2 | 1 | 207.7 | 273.2 | 1.32 |  |
| DDDLDDD | 2 | 0 | 167.5 | 267.5 | 1.60 |  |
| DDDLDDD | 3 | 1 | 244.9 | 318.8 | 1.30 |  |
| DDDLDDD | 3 | 0 | 206.2 | 327.8 | 1.59 |  |
| DDDLDDD | 4 | 1 | 375.9 | 401.7 | 1.07 |  |
| DDDLDDD | 4 | 0 | 302.2 | 401.2 | 1.33 |  |
| DDDLDDD | 5 | 1 | 439.3 | 424.3 | 0.97 | early |
| DDDLDDD | 5 | 0 | 308.8 | 423.3 | 1.37 |  |
| DDDLDDD | 6 | 1 | never | 475.4 | | wrong sign |
| DDDLDDD | 6 | 0 | 368.1 | 481.0 | 1.31 |  |
| DDDLDDD | 7 | 1 | never | 526.6 | | wrong sign |
| DDDLDDD | 7 | 0 | 369.1 | 538.6 | 1.46 |  |
| DDLDDLD | 1 | 1 | 160.7 | 222.1 | 1.38 |  |
| DDLDDLD | 1 | 0 | 128.3 | 209.9 | 1.64 |  |
| DDLDDLD | 2 | 1 | 205.7 | 267.6 | 1.30 |  |
| DDLDDLD | 2 | 0 | 168.1 | 270.2 | 1.61 |  |
| DDLDDLD | 3 | 1 | 311.0 | 350.5 | 1.13 |  |
| DDLDDLD | 3 | 0 | 254.4 | 343.5 | 1.35 |  |
| DDLDDLD | 4 | 1 | 369.1 | 373.1 | 1.01 |  |
| DDLDDLD | 4 | 0 | 271.1 | 365.7 | 1.35 |  |
| DDLDDLD | 5 | 1 | 659.2 | 418.6 | 0.64 | early |
| DDLDDLD | 5 | 0 | 320.2 | 426.0 | 1.33 |  |
| DDLDDLD | 6 | 1 | never | 501.6 | | wrong sign |
| DDLDDLD | 6 | 0 | 412.0 | 499.3 | 1.21 |  |
| DDLDDLD | 7 | 1 | never | 524.1 | | wrong sign |
| DDLDDLD | 7 | 0 | 374.2 | 521.5 | 1.39 |  |
| DLDLDLD | 1 | 1 | 162.6 | 215.9 | 1.33 |  |
| DLDLDLD | 1 | 0 | 127.2 | 212.7 | 1.67 |  |
| DLDLDLD | 2 | 1 | 262.4 | 298.8 | 1.14 |  |
| DLDLDLD | 2 | 0 | 211.5 | 286.0 | 1.35 |  |
| DLDLDLD | 3 | 1 | 285.6 | 315.7 | 1.11 |  |
| DLDLDLD | 3 | 0 | 232.8 | 310.8 | 1.33 |  |
| DLDLDLD | 4 | 1 | 430.2 | 398.7 | 0.93 | early |
| DLDLDLD | 4 | 0 | 319.7 | 384.2 | 1.20 |  |
| DLDLDLD | 5 | 1 | 479.6 | 415.6 | 0.87 | early |
| DLDLDLD | 5 | 0 | 334.6 | 409.0 | 1.22 |  |
| DLDLDLD | 6 | 1 | never | 498.5 | | wrong sign |
| DLDLDLD | 6 | 0 | 469.3 | 482.3 | 1.03 |  |
| DLDLDLD | 7 | 1 | never | 521.1 | | wrong sign |
| DLDLDLD | 7 | 0 | 400.0 | 504.5 | 1.26 |  |
| LLLLLLL | 1 | 1 | 207.9 | 235.2 | 1.13 |  |
| LLLLLLL | 1 | 0 | 162.6 | 238.8 | 1.47 |  |
| LLLLLLL | 2 | 1 | 287.3 | 281.8 | 0.98 | early |
| LLLLLLL | 2 | 0 | 233.4 | 281.0 | 1.20 |  |
| LLLLLLL | 3 | 1 | 362.7 | 328.4 | 0.91 | early |
| LLLLLLL | 3 | 0 | 293.2 | 323.1 | 1.10 |  |
| LLLLLLL | 4 | 1 | 454.4 | 375.0 | 0.83 | early |
| LLLLLLL | 4 | 0 | 355.7 | 365.2 | 1.03 |  |
| LLLLLLL | 5 | 1 | 574.7 | 421.7 | 0.73 | early |
| LLLLLLL | 5 | 0 | 417.2 | 407.4 | 0.98 | early |
| LLLLLLL | 6 | 1 | 772.8 | 468.3 | 0.61 | early |
| LLLLLLL | 6 | 0 | 478.4 | 449.5 | 0.94 | early |
| LLLLLLL | 7 | 1 | never | 514.9 | | wrong sign |
| LLLLLLL | 7 | 0 | 538.0 | 491.7 | 0.91 | early |

At ss a stage never reaches 0.30 VDD of the right sign in its evaluate phase (first: DDDLDDD, depth 6, value 1).

