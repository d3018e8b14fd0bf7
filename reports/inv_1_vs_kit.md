# inv_1 against the kit

Written by `make kit-compare` with `char/compare.tcl`, from the Liberty that `make lib` writes and the kit's own. Energy is compared as rise plus fall, because the kit splits a cycle's internal energy between the two edges otherwise than ours, which gives the rise all of it.

## inv_1 against sg13g2_inv_1 at tt

Ours `ibcel_tt_1p20V_25C.lib` (library ibcel_tt_1p20V_25C), kit `sg13g2_stdcell_typ_1p20V_25C.lib` (library sg13g2_stdcell_typ_1p20V_25C), corner tt, both at 1.2 V and 25 C.

| quantity | arc or pin | points | median ours/kit | least | greatest |
|---|---|---:|---:|---:|---:|
| cell_rise | A to Y | 49 | 0.967 | 0.907 | 1.076 |
| cell_fall | A to Y | 49 | 0.953 | 0.875 | 1.094 |
| rise_transition | A to Y | 49 | 0.968 | 0.866 | 1.089 |
| fall_transition | A to Y | 49 | 0.956 | 0.813 | 1.124 |
| rise_power | A to Y | 49 | 2.284 | 1.241 | 2.919 |
| fall_power | A to Y | 49 | -0.104 | -0.408 | 0.864 |
| rise_power plus fall_power | A to Y | 49 | 1.078 | 0.981 | 1.449 |
| rise_capacitance | A | 1 | 1.069 | 1.069 | 1.069 |
| fall_capacitance | A | 1 | 1.109 | 1.109 | 1.109 |
| cell_leakage_power | cell | 1 | 0.726 | 0.726 | 0.726 |

## inv_1 against sg13g2_inv_1 at ss

Ours `ibcel_ss_1p08V_125C.lib` (library ibcel_ss_1p08V_125C), kit `sg13g2_stdcell_slow_1p08V_125C.lib` (library sg13g2_stdcell_slow_1p08V_125C), corner ss, both at 1.08 V and 125 C.

| quantity | arc or pin | points | median ours/kit | least | greatest |
|---|---|---:|---:|---:|---:|
| cell_rise | A to Y | 49 | 0.969 | 0.905 | 1.064 |
| cell_fall | A to Y | 49 | 0.951 | 0.879 | 1.060 |
| rise_transition | A to Y | 49 | 0.988 | 0.858 | 1.039 |
| fall_transition | A to Y | 49 | 0.976 | 0.805 | 1.057 |
| rise_power | A to Y | 49 | 2.308 | 1.381 | 2.894 |
| fall_power | A to Y | 49 | -0.055 | -0.357 | 0.697 |
| rise_power plus fall_power | A to Y | 49 | 1.066 | 0.982 | 1.498 |
| rise_capacitance | A | 1 | 1.088 | 1.088 | 1.088 |
| fall_capacitance | A | 1 | 1.135 | 1.135 | 1.135 |
| cell_leakage_power | cell | 1 | 0.983 | 0.983 | 0.983 |
