DCML and LDCML chain, three DCML stages before each LDCML, one clock

* corner, replaced by run.sh for ss
.lib cornerMOSlv.lib mos_tt
.param vdd = 1.2
.temp 25

.param vbias = 0.7
.param period = 2n
.param edge = 20p
.param wp = 0.5u wn = 0.3u wtail = 0.5u wlatch = 0.15u

.subckt dcml_buf_1 A A_N CLK VBIAS Y Y_N VDD VSS
XP1 Y_N CLK VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
XP2 Y CLK VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
XN1 Y_N A TAIL VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XN2 Y A_N TAIL VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XNB1 TAIL VBIAS FOOT VSS sg13_lv_nmos w={wtail} l=0.13u ng=1 m=1
XNF FOOT CLK VSS VSS sg13_lv_nmos w={wtail} l=0.13u ng=1 m=1
.ends

.subckt ldcml_buf_1 A A_N CLK VBIAS Y Y_N VDD VSS
XP1 Y_N CLK VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
XP2 Y CLK VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
XP3 Y_N Y VDD VDD sg13_lv_pmos w={wlatch} l=0.13u ng=1 m=1
XP4 Y Y_N VDD VDD sg13_lv_pmos w={wlatch} l=0.13u ng=1 m=1
XN1 Y_N A TAIL VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XN2 Y A_N TAIL VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XNB1 TAIL VBIAS FOOT VSS sg13_lv_nmos w={wtail} l=0.13u ng=1 m=1
XNF FOOT CLK VSS VSS sg13_lv_nmos w={wtail} l=0.13u ng=1 m=1
.ends

* supplies and clock
VDD vdd 0 {vdd}
VBIAS vbias 0 {vbias}
VCLK clk 0 PULSE(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})

* ideal dual-rail input, changed mid-precharge, 0 1 0 1 0 in cycles 0 to 4
VIN in 0 PWL(0 0 2.5n 0 2.52n {vdd} 4.5n {vdd} 4.52n 0 6.5n 0 6.52n {vdd} 8.5n {vdd} 8.52n 0)
BIN_N in_n 0 V = v(vdd) - v(in)

* stages 1 to 32, LDCML at every fourth, one more DCML as load
X1 in in_n clk vbias y1 yn1 vdd 0 dcml_buf_1
X2 y1 yn1 clk vbias y2 yn2 vdd 0 dcml_buf_1
X3 y2 yn2 clk vbias y3 yn3 vdd 0 dcml_buf_1
X4 y3 yn3 clk vbias y4 yn4 vdd 0 ldcml_buf_1
X5 y4 yn4 clk vbias y5 yn5 vdd 0 dcml_buf_1
X6 y5 yn5 clk vbias y6 yn6 vdd 0 dcml_buf_1
X7 y6 yn6 clk vbias y7 yn7 vdd 0 dcml_buf_1
X8 y7 yn7 clk vbias y8 yn8 vdd 0 ldcml_buf_1
X9 y8 yn8 clk vbias y9 yn9 vdd 0 dcml_buf_1
X10 y9 yn9 clk vbias y10 yn10 vdd 0 dcml_buf_1
X11 y10 yn10 clk vbias y11 yn11 vdd 0 dcml_buf_1
X12 y11 yn11 clk vbias y12 yn12 vdd 0 ldcml_buf_1
X13 y12 yn12 clk vbias y13 yn13 vdd 0 dcml_buf_1
X14 y13 yn13 clk vbias y14 yn14 vdd 0 dcml_buf_1
X15 y14 yn14 clk vbias y15 yn15 vdd 0 dcml_buf_1
X16 y15 yn15 clk vbias y16 yn16 vdd 0 ldcml_buf_1
X17 y16 yn16 clk vbias y17 yn17 vdd 0 dcml_buf_1
X18 y17 yn17 clk vbias y18 yn18 vdd 0 dcml_buf_1
X19 y18 yn18 clk vbias y19 yn19 vdd 0 dcml_buf_1
X20 y19 yn19 clk vbias y20 yn20 vdd 0 ldcml_buf_1
X21 y20 yn20 clk vbias y21 yn21 vdd 0 dcml_buf_1
X22 y21 yn21 clk vbias y22 yn22 vdd 0 dcml_buf_1
X23 y22 yn22 clk vbias y23 yn23 vdd 0 dcml_buf_1
X24 y23 yn23 clk vbias y24 yn24 vdd 0 ldcml_buf_1
X25 y24 yn24 clk vbias y25 yn25 vdd 0 dcml_buf_1
X26 y25 yn25 clk vbias y26 yn26 vdd 0 dcml_buf_1
X27 y26 yn26 clk vbias y27 yn27 vdd 0 dcml_buf_1
X28 y27 yn27 clk vbias y28 yn28 vdd 0 ldcml_buf_1
X29 y28 yn28 clk vbias y29 yn29 vdd 0 dcml_buf_1
X30 y29 yn29 clk vbias y30 yn30 vdd 0 dcml_buf_1
X31 y30 yn30 clk vbias y31 yn31 vdd 0 dcml_buf_1
X32 y31 yn31 clk vbias y32 yn32 vdd 0 ldcml_buf_1
XLOAD y32 yn32 clk vbias y_load yn_load vdd 0 dcml_buf_1

.control
set noaskquit
tran 1p 10.1n 0 2p

let supply = v(vdd)[0]
let target = 0.3 * supply

* rows: cycle data stage latched vdd diff high low t_target
* t_target from CLK rise to the right-signed diff reaching 0.30 VDD, -1 if never
let cycle = 1
while cycle < 5
  let t_rise = 1n + 2n * cycle
  let t_sample = t_rise + 1n - 20p
  let data = cycle - 2 * floor(cycle / 2)
  let sign = 2 * data - 1
  foreach stage 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
    let index = $stage
    let remainder = index - 4 * floor(index / 4)
    let latched = 0
    if remainder eq 0
      let latched = 1
    end
    let right_way = sign * (v(y$stage) - v(yn$stage))
    meas tran diff find right_way at=$&t_sample
    if data > 0
      meas tran high find v(y$stage) at=$&t_sample
      meas tran low find v(yn$stage) at=$&t_sample
    else
      meas tran high find v(yn$stage) at=$&t_sample
      meas tran low find v(y$stage) at=$&t_sample
    end
    let t_target = -1
    meas tran t_target when right_way=$&target rise=1 from=$&t_rise to=$&t_sample
    if t_target > 0
      let t_target = t_target - t_rise
    end
    echo "chain $&cycle $&data $stage $&latched $&supply $&diff $&high $&low $&t_target"
  end
  let cycle = cycle + 1
end
.endc

.end
