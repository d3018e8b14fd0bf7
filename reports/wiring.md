# Wiring capacitance

Written by `make wiring` from the netlists of `signoff extract signoff/ibcel.toml dcml_buf_1 ldcml_buf_1`. Each capacitor between two nets counts for both.

| cell | net | wiring (fF) |
|---|---|---|
| dcml_buf_1 | A | 0.290 |
| dcml_buf_1 | A_N | 0.288 |
| dcml_buf_1 | CLK | 0.422 |
| dcml_buf_1 | VBIAS | 0.361 |
| dcml_buf_1 | VDD | 0.867 |
| dcml_buf_1 | VSS | 0.922 |
| dcml_buf_1 | Y | 0.403 |
| dcml_buf_1 | Y_N | 0.404 |
| dcml_buf_1 | foot | 0.169 |
| dcml_buf_1 | tail | 0.619 |
| ldcml_buf_1 | A | 0.386 |
| ldcml_buf_1 | A_N | 0.294 |
| ldcml_buf_1 | CLK | 0.933 |
| ldcml_buf_1 | VBIAS | 0.345 |
| ldcml_buf_1 | VDD | 1.491 |
| ldcml_buf_1 | VSS | 1.403 |
| ldcml_buf_1 | Y | 0.966 |
| ldcml_buf_1 | Y_N | 0.919 |
| ldcml_buf_1 | foot | 0.152 |
| ldcml_buf_1 | tail | 0.781 |
