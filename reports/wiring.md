# Wiring capacitance

Written by `make wiring` from the netlists of `signoff extract signoff/ibcel.toml dcml_buf_1 ldcml_buf_1`. Each capacitor between two nets counts for both.

| cell | net | wiring (fF) |
|---|---|---|
| dcml_buf_1 | A | 0.266 |
| dcml_buf_1 | A_N | 0.695 |
| dcml_buf_1 | CLK | 0.842 |
| dcml_buf_1 | VBIAS | 0.508 |
| dcml_buf_1 | VDD | 1.200 |
| dcml_buf_1 | VSS | 1.071 |
| dcml_buf_1 | Y | 0.371 |
| dcml_buf_1 | Y_N | 0.327 |
| dcml_buf_1 | foot | 0.182 |
| dcml_buf_1 | tail | 1.081 |
| ldcml_buf_1 | A | 0.337 |
| ldcml_buf_1 | A_N | 0.304 |
| ldcml_buf_1 | CLK | 0.897 |
| ldcml_buf_1 | VBIAS | 0.332 |
| ldcml_buf_1 | VDD | 1.482 |
| ldcml_buf_1 | VSS | 1.406 |
| ldcml_buf_1 | Y | 1.044 |
| ldcml_buf_1 | Y_N | 0.927 |
| ldcml_buf_1 | foot | 0.147 |
| ldcml_buf_1 | tail | 0.764 |
