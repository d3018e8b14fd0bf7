dcml_nand2_1 current-steering tree fed from DCML chains and from ideal inputs

* corner, replaced by run.sh for ss
.lib cornerMOSlv.lib mos_tt
.param vdd = 1.2
.temp 25

.param vbias = 0.7
.param period = 2n
.param edge = 20p
.param wp = 0.5u wn = 0.3u wtail = 0.5u

.subckt dcml_buf_1 A A_N CLK VBIAS Y Y_N VDD VSS
XP1 Y_N CLK VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
XP2 Y CLK VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
XN1 Y_N A TAIL VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XN2 Y A_N TAIL VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XNB1 TAIL VBIAS FOOT VSS sg13_lv_nmos w={wtail} l=0.13u ng=1 m=1
XNF FOOT CLK VSS VSS sg13_lv_nmos w={wtail} l=0.13u ng=1 m=1
.ends

* A pair over B pair, Y = !(A & B)
.subckt dcml_nand2_1 A A_N B B_N CLK VBIAS Y Y_N VDD VSS
XP1 Y_N CLK VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
XP2 Y CLK VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
XN1 Y A MID VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XN2 Y_N A_N MID VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XN3 MID B TAIL VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XN4 Y_N B_N TAIL VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XNB1 TAIL VBIAS FOOT VSS sg13_lv_nmos w={wtail} l=0.13u ng=1 m=1
XNF FOOT CLK VSS VSS sg13_lv_nmos w={wtail} l=0.13u ng=1 m=1
.ends

* buffer chains
.subckt chain2 A A_N CLK VBIAS Y Y_N VDD VSS
X1 A A_N CLK VBIAS S1 S1_N VDD VSS dcml_buf_1
X2 S1 S1_N CLK VBIAS Y Y_N VDD VSS dcml_buf_1
.ends

.subckt chain3 A A_N CLK VBIAS Y Y_N VDD VSS
X1 A A_N CLK VBIAS S1 S1_N VDD VSS chain2
X2 S1 S1_N CLK VBIAS Y Y_N VDD VSS dcml_buf_1
.ends

.subckt chain4 A A_N CLK VBIAS Y Y_N VDD VSS
X1 A A_N CLK VBIAS S1 S1_N VDD VSS chain3
X2 S1 S1_N CLK VBIAS Y Y_N VDD VSS dcml_buf_1
.ends

* supplies and clock
VDD vdd 0 {vdd}
VBIAS vbias 0 {vbias}
VCLK clk 0 PULSE(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})

* ideal dual-rail inputs, changed mid-precharge
* cycle   0  1  2  3  4
* A       0  1  0  1  0
* B       0  1  1  0  0
VA a 0 PWL(0 0 2.5n 0 2.52n {vdd} 4.5n {vdd} 4.52n 0 6.5n 0 6.52n {vdd} 8.5n {vdd} 8.52n 0)
VB b 0 PWL(0 0 2.5n 0 2.52n {vdd} 6.5n {vdd} 6.52n 0)
BA_N a_n 0 V = v(vdd) - v(a)
BB_N b_n 0 V = v(vdd) - v(b)

* reference tree on ideal inputs
XREF a a_n b b_n clk vbias y_ref yn_ref vdd 0 dcml_nand2_1
XREFL y_ref yn_ref clk vbias load_ref load_n_ref vdd 0 dcml_buf_1

* trees fed through 2, 3 or 4 buffers on A and on B
XA22 a a_n clk vbias a_22 an_22 vdd 0 chain2
XB22 b b_n clk vbias b_22 bn_22 vdd 0 chain2
X22 a_22 an_22 b_22 bn_22 clk vbias y_22 yn_22 vdd 0 dcml_nand2_1
XL22 y_22 yn_22 clk vbias load_22 load_n_22 vdd 0 dcml_buf_1

XA33 a a_n clk vbias a_33 an_33 vdd 0 chain3
XB33 b b_n clk vbias b_33 bn_33 vdd 0 chain3
X33 a_33 an_33 b_33 bn_33 clk vbias y_33 yn_33 vdd 0 dcml_nand2_1
XL33 y_33 yn_33 clk vbias load_33 load_n_33 vdd 0 dcml_buf_1

XA44 a a_n clk vbias a_44 an_44 vdd 0 chain4
XB44 b b_n clk vbias b_44 bn_44 vdd 0 chain4
X44 a_44 an_44 b_44 bn_44 clk vbias y_44 yn_44 vdd 0 dcml_nand2_1
XL44 y_44 yn_44 clk vbias load_44 load_n_44 vdd 0 dcml_buf_1

XA24 a a_n clk vbias a_24 an_24 vdd 0 chain2
XB24 b b_n clk vbias b_24 bn_24 vdd 0 chain4
X24 a_24 an_24 b_24 bn_24 clk vbias y_24 yn_24 vdd 0 dcml_nand2_1
XL24 y_24 yn_24 clk vbias load_24 load_n_24 vdd 0 dcml_buf_1

XA42 a a_n clk vbias a_42 an_42 vdd 0 chain4
XB42 b b_n clk vbias b_42 bn_42 vdd 0 chain2
X42 a_42 an_42 b_42 bn_42 clk vbias y_42 yn_42 vdd 0 dcml_nand2_1
XL42 y_42 yn_42 clk vbias load_42 load_n_42 vdd 0 dcml_buf_1

.control
set noaskquit
tran 1p 10.1n 0 2p

let supply = v(vdd)[0]
let a_value = vector(5) * 0
let b_value = vector(5) * 0
let a_value[1] = 1
let a_value[3] = 1
let b_value[1] = 1
let b_value[2] = 1

* rows: tree cycle A B vdd sign diff high wrong_peak t_wrong_peak t_right_sign
* times from CLK rise, t_right_sign -1 when the sign never changes
foreach tree ref 22 33 44 24 42
  let diff = v(y_$tree) - v(yn_$tree)
  let cycle = 1
  while cycle < 5
    let t_rise = 1n + 2n * cycle
    let t_settled = t_rise + 20p
    let t_sample = t_rise + 1n - 20p
    let nand = 1 - a_value[cycle] * b_value[cycle]
    let sign = 2 * nand - 1
    meas tran d_sample find diff at=$&t_sample
    let wrong_way = -sign * diff
    meas tran wrong max wrong_way from=$&t_rise to=$&t_sample
    let t_wrong = -1
    if wrong > 1m
      let near_peak = 0.99 * wrong
      meas tran t_wrong when wrong_way=$&near_peak rise=1 from=$&t_rise to=$&t_sample
      let t_wrong = t_wrong - t_rise
    end
    if nand > 0
      meas tran high find v(y_$tree) at=$&t_sample
    else
      meas tran high find v(yn_$tree) at=$&t_sample
    end
    let t_right = -1
    meas tran t_right when diff=0 cross=last from=$&t_settled to=$&t_sample
    if t_right > 0
      let t_right = t_right - t_rise
    end
    let a_now = a_value[cycle]
    let b_now = b_value[cycle]
    echo "nand $tree $&cycle $&a_now $&b_now $&supply $&sign $&d_sample $&high $&wrong $&t_wrong $&t_right"
    let cycle = cycle + 1
  end
end
.endc

.end
