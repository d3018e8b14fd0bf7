# Wiring capacitance

Written by `make wiring` from the netlists of `signoff extract signoff/ibcel.toml dcml_buf_1 ldcml_buf_1`. Each capacitor between two nets counts for both.

| cell | net | wiring (fF) |
|---|---|---|
| dcml_buf_1 | A | 0.280 |
| dcml_buf_1 | A_N | 0.483 |
| dcml_buf_1 | CLK | 0.859 |
| dcml_buf_1 | VBIAS | 0.465 |
| dcml_buf_1 | VDD | 1.193 |
| dcml_buf_1 | VSS | 1.071 |
| dcml_buf_1 | Y | 0.364 |
| dcml_buf_1 | Y_N | 0.340 |
| dcml_buf_1 | foot | 0.149 |
| dcml_buf_1 | tail | 0.932 |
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
