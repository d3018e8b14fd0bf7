DCML and LDCML chains with three, two, one or no DCML stages before each LDCML, one clock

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

* ideal dual-rail input, changed mid-precharge, 0 1 0 in cycles 0 to 2
VIN in 0 PWL(0 0 2.5n 0 2.52n {vdd} 4.5n {vdd} 4.52n 0)
BIN_N in_n 0 V = v(vdd) - v(in)

* three DCML stages before each LDCML, 16 stages and a DCML load
X3_1 in in_n clk vbias chain3_y1 chain3_yn1 vdd 0 dcml_buf_1
X3_2 chain3_y1 chain3_yn1 clk vbias chain3_y2 chain3_yn2 vdd 0 dcml_buf_1
X3_3 chain3_y2 chain3_yn2 clk vbias chain3_y3 chain3_yn3 vdd 0 dcml_buf_1
X3_4 chain3_y3 chain3_yn3 clk vbias chain3_y4 chain3_yn4 vdd 0 ldcml_buf_1
X3_5 chain3_y4 chain3_yn4 clk vbias chain3_y5 chain3_yn5 vdd 0 dcml_buf_1
X3_6 chain3_y5 chain3_yn5 clk vbias chain3_y6 chain3_yn6 vdd 0 dcml_buf_1
X3_7 chain3_y6 chain3_yn6 clk vbias chain3_y7 chain3_yn7 vdd 0 dcml_buf_1
X3_8 chain3_y7 chain3_yn7 clk vbias chain3_y8 chain3_yn8 vdd 0 ldcml_buf_1
X3_9 chain3_y8 chain3_yn8 clk vbias chain3_y9 chain3_yn9 vdd 0 dcml_buf_1
X3_10 chain3_y9 chain3_yn9 clk vbias chain3_y10 chain3_yn10 vdd 0 dcml_buf_1
X3_11 chain3_y10 chain3_yn10 clk vbias chain3_y11 chain3_yn11 vdd 0 dcml_buf_1
X3_12 chain3_y11 chain3_yn11 clk vbias chain3_y12 chain3_yn12 vdd 0 ldcml_buf_1
X3_13 chain3_y12 chain3_yn12 clk vbias chain3_y13 chain3_yn13 vdd 0 dcml_buf_1
X3_14 chain3_y13 chain3_yn13 clk vbias chain3_y14 chain3_yn14 vdd 0 dcml_buf_1
X3_15 chain3_y14 chain3_yn14 clk vbias chain3_y15 chain3_yn15 vdd 0 dcml_buf_1
X3_16 chain3_y15 chain3_yn15 clk vbias chain3_y16 chain3_yn16 vdd 0 ldcml_buf_1
X3_load chain3_y16 chain3_yn16 clk vbias chain3_load chain3_load_n vdd 0 dcml_buf_1

* two DCML stages before each LDCML, 16 stages and a DCML load
X2_1 in in_n clk vbias chain2_y1 chain2_yn1 vdd 0 dcml_buf_1
X2_2 chain2_y1 chain2_yn1 clk vbias chain2_y2 chain2_yn2 vdd 0 dcml_buf_1
X2_3 chain2_y2 chain2_yn2 clk vbias chain2_y3 chain2_yn3 vdd 0 ldcml_buf_1
X2_4 chain2_y3 chain2_yn3 clk vbias chain2_y4 chain2_yn4 vdd 0 dcml_buf_1
X2_5 chain2_y4 chain2_yn4 clk vbias chain2_y5 chain2_yn5 vdd 0 dcml_buf_1
X2_6 chain2_y5 chain2_yn5 clk vbias chain2_y6 chain2_yn6 vdd 0 ldcml_buf_1
X2_7 chain2_y6 chain2_yn6 clk vbias chain2_y7 chain2_yn7 vdd 0 dcml_buf_1
X2_8 chain2_y7 chain2_yn7 clk vbias chain2_y8 chain2_yn8 vdd 0 dcml_buf_1
X2_9 chain2_y8 chain2_yn8 clk vbias chain2_y9 chain2_yn9 vdd 0 ldcml_buf_1
X2_10 chain2_y9 chain2_yn9 clk vbias chain2_y10 chain2_yn10 vdd 0 dcml_buf_1
X2_11 chain2_y10 chain2_yn10 clk vbias chain2_y11 chain2_yn11 vdd 0 dcml_buf_1
X2_12 chain2_y11 chain2_yn11 clk vbias chain2_y12 chain2_yn12 vdd 0 ldcml_buf_1
X2_13 chain2_y12 chain2_yn12 clk vbias chain2_y13 chain2_yn13 vdd 0 dcml_buf_1
X2_14 chain2_y13 chain2_yn13 clk vbias chain2_y14 chain2_yn14 vdd 0 dcml_buf_1
X2_15 chain2_y14 chain2_yn14 clk vbias chain2_y15 chain2_yn15 vdd 0 ldcml_buf_1
X2_16 chain2_y15 chain2_yn15 clk vbias chain2_y16 chain2_yn16 vdd 0 dcml_buf_1
X2_load chain2_y16 chain2_yn16 clk vbias chain2_load chain2_load_n vdd 0 dcml_buf_1

* one DCML stage before each LDCML, 16 stages and a DCML load
X1_1 in in_n clk vbias chain1_y1 chain1_yn1 vdd 0 dcml_buf_1
X1_2 chain1_y1 chain1_yn1 clk vbias chain1_y2 chain1_yn2 vdd 0 ldcml_buf_1
X1_3 chain1_y2 chain1_yn2 clk vbias chain1_y3 chain1_yn3 vdd 0 dcml_buf_1
X1_4 chain1_y3 chain1_yn3 clk vbias chain1_y4 chain1_yn4 vdd 0 ldcml_buf_1
X1_5 chain1_y4 chain1_yn4 clk vbias chain1_y5 chain1_yn5 vdd 0 dcml_buf_1
X1_6 chain1_y5 chain1_yn5 clk vbias chain1_y6 chain1_yn6 vdd 0 ldcml_buf_1
X1_7 chain1_y6 chain1_yn6 clk vbias chain1_y7 chain1_yn7 vdd 0 dcml_buf_1
X1_8 chain1_y7 chain1_yn7 clk vbias chain1_y8 chain1_yn8 vdd 0 ldcml_buf_1
X1_9 chain1_y8 chain1_yn8 clk vbias chain1_y9 chain1_yn9 vdd 0 dcml_buf_1
X1_10 chain1_y9 chain1_yn9 clk vbias chain1_y10 chain1_yn10 vdd 0 ldcml_buf_1
X1_11 chain1_y10 chain1_yn10 clk vbias chain1_y11 chain1_yn11 vdd 0 dcml_buf_1
X1_12 chain1_y11 chain1_yn11 clk vbias chain1_y12 chain1_yn12 vdd 0 ldcml_buf_1
X1_13 chain1_y12 chain1_yn12 clk vbias chain1_y13 chain1_yn13 vdd 0 dcml_buf_1
X1_14 chain1_y13 chain1_yn13 clk vbias chain1_y14 chain1_yn14 vdd 0 ldcml_buf_1
X1_15 chain1_y14 chain1_yn14 clk vbias chain1_y15 chain1_yn15 vdd 0 dcml_buf_1
X1_16 chain1_y15 chain1_yn15 clk vbias chain1_y16 chain1_yn16 vdd 0 ldcml_buf_1
X1_load chain1_y16 chain1_yn16 clk vbias chain1_load chain1_load_n vdd 0 dcml_buf_1

* no DCML stage before each LDCML, 32 stages and a DCML load
X0_1 in in_n clk vbias chain0_y1 chain0_yn1 vdd 0 ldcml_buf_1
X0_2 chain0_y1 chain0_yn1 clk vbias chain0_y2 chain0_yn2 vdd 0 ldcml_buf_1
X0_3 chain0_y2 chain0_yn2 clk vbias chain0_y3 chain0_yn3 vdd 0 ldcml_buf_1
X0_4 chain0_y3 chain0_yn3 clk vbias chain0_y4 chain0_yn4 vdd 0 ldcml_buf_1
X0_5 chain0_y4 chain0_yn4 clk vbias chain0_y5 chain0_yn5 vdd 0 ldcml_buf_1
X0_6 chain0_y5 chain0_yn5 clk vbias chain0_y6 chain0_yn6 vdd 0 ldcml_buf_1
X0_7 chain0_y6 chain0_yn6 clk vbias chain0_y7 chain0_yn7 vdd 0 ldcml_buf_1
X0_8 chain0_y7 chain0_yn7 clk vbias chain0_y8 chain0_yn8 vdd 0 ldcml_buf_1
X0_9 chain0_y8 chain0_yn8 clk vbias chain0_y9 chain0_yn9 vdd 0 ldcml_buf_1
X0_10 chain0_y9 chain0_yn9 clk vbias chain0_y10 chain0_yn10 vdd 0 ldcml_buf_1
X0_11 chain0_y10 chain0_yn10 clk vbias chain0_y11 chain0_yn11 vdd 0 ldcml_buf_1
X0_12 chain0_y11 chain0_yn11 clk vbias chain0_y12 chain0_yn12 vdd 0 ldcml_buf_1
X0_13 chain0_y12 chain0_yn12 clk vbias chain0_y13 chain0_yn13 vdd 0 ldcml_buf_1
X0_14 chain0_y13 chain0_yn13 clk vbias chain0_y14 chain0_yn14 vdd 0 ldcml_buf_1
X0_15 chain0_y14 chain0_yn14 clk vbias chain0_y15 chain0_yn15 vdd 0 ldcml_buf_1
X0_16 chain0_y15 chain0_yn15 clk vbias chain0_y16 chain0_yn16 vdd 0 ldcml_buf_1
X0_17 chain0_y16 chain0_yn16 clk vbias chain0_y17 chain0_yn17 vdd 0 ldcml_buf_1
X0_18 chain0_y17 chain0_yn17 clk vbias chain0_y18 chain0_yn18 vdd 0 ldcml_buf_1
X0_19 chain0_y18 chain0_yn18 clk vbias chain0_y19 chain0_yn19 vdd 0 ldcml_buf_1
X0_20 chain0_y19 chain0_yn19 clk vbias chain0_y20 chain0_yn20 vdd 0 ldcml_buf_1
X0_21 chain0_y20 chain0_yn20 clk vbias chain0_y21 chain0_yn21 vdd 0 ldcml_buf_1
X0_22 chain0_y21 chain0_yn21 clk vbias chain0_y22 chain0_yn22 vdd 0 ldcml_buf_1
X0_23 chain0_y22 chain0_yn22 clk vbias chain0_y23 chain0_yn23 vdd 0 ldcml_buf_1
X0_24 chain0_y23 chain0_yn23 clk vbias chain0_y24 chain0_yn24 vdd 0 ldcml_buf_1
X0_25 chain0_y24 chain0_yn24 clk vbias chain0_y25 chain0_yn25 vdd 0 ldcml_buf_1
X0_26 chain0_y25 chain0_yn25 clk vbias chain0_y26 chain0_yn26 vdd 0 ldcml_buf_1
X0_27 chain0_y26 chain0_yn26 clk vbias chain0_y27 chain0_yn27 vdd 0 ldcml_buf_1
X0_28 chain0_y27 chain0_yn27 clk vbias chain0_y28 chain0_yn28 vdd 0 ldcml_buf_1
X0_29 chain0_y28 chain0_yn28 clk vbias chain0_y29 chain0_yn29 vdd 0 ldcml_buf_1
X0_30 chain0_y29 chain0_yn29 clk vbias chain0_y30 chain0_yn30 vdd 0 ldcml_buf_1
X0_31 chain0_y30 chain0_yn30 clk vbias chain0_y31 chain0_yn31 vdd 0 ldcml_buf_1
X0_32 chain0_y31 chain0_yn31 clk vbias chain0_y32 chain0_yn32 vdd 0 ldcml_buf_1
X0_load chain0_y32 chain0_yn32 clk vbias chain0_load chain0_load_n vdd 0 dcml_buf_1

.control
set noaskquit
tran 1p 6.1n 0 2p

let supply = v(vdd)[0]
let target = 0.3 * supply

* rows: chain cycle data stage latched vdd diff high low t_target
* chain is the number of DCML stages before each LDCML
* t_target from CLK rise to the right-signed diff reaching 0.30 VDD, -1 if never
foreach dcml 3 2 1 0
  let period = $dcml + 1
  let stages = 16
  if period eq 1
    let stages = 32
  end
  let cycle = 1
  while cycle < 3
    let t_rise = 1n + 2n * cycle
    let t_sample = t_rise + 1n - 20p
    let data = cycle - 2 * floor(cycle / 2)
    let sign = 2 * data - 1
    let index = 1
    while index <= stages
      let latched = 0
      if index - period * floor(index / period) eq 0
        let latched = 1
      end
      let right_way = sign * (v(chain{$dcml}_y$&index) - v(chain{$dcml}_yn$&index))
      meas tran diff find right_way at=$&t_sample
      if data > 0
        meas tran high find v(chain{$dcml}_y$&index) at=$&t_sample
        meas tran low find v(chain{$dcml}_yn$&index) at=$&t_sample
      else
        meas tran high find v(chain{$dcml}_yn$&index) at=$&t_sample
        meas tran low find v(chain{$dcml}_y$&index) at=$&t_sample
      end
      let t_target = -1
      meas tran t_target when right_way=$&target rise=1 from=$&t_rise to=$&t_sample
      if t_target > 0
        let t_target = t_target - t_rise
      end
      echo "chain $dcml $&cycle $&data $&index $&latched $&supply $&diff $&high $&low $&t_target"
      let index = index + 1
    end
    let cycle = cycle + 1
  end
end
.endc

.end
