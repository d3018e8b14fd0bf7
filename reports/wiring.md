# Wiring capacitance

Written by `make wiring` from the netlists of `signoff extract signoff/ibcel.toml dcml_buf_1 ldcml_buf_1`. Each capacitor between two nets counts for both.

| cell | net | wiring (fF) |
|---|---|---|
| dcml_buf_1 | A | 0.447 |
| dcml_buf_1 | A_N | 0.444 |
| dcml_buf_1 | CLK | 0.435 |
| dcml_buf_1 | VBIAS | 0.407 |
| dcml_buf_1 | VDD | 0.924 |
| dcml_buf_1 | VSS | 0.982 |
| dcml_buf_1 | Y | 0.471 |
| dcml_buf_1 | Y_N | 0.467 |
| dcml_buf_1 | foot | 0.193 |
| dcml_buf_1 | tail | 0.831 |
| ldcml_buf_1 | A | 0.337 |
| ldcml_buf_1 | A_N | 0.305 |
| ldcml_buf_1 | CLK | 0.908 |
| ldcml_buf_1 | VBIAS | 0.332 |
| ldcml_buf_1 | VDD | 1.525 |
| ldcml_buf_1 | VSS | 1.408 |
| ldcml_buf_1 | Y | 1.052 |
| ldcml_buf_1 | Y_N | 0.923 |
| ldcml_buf_1 | foot | 0.147 |
| ldcml_buf_1 | tail | 0.764 |
