Mixed DCML and LDCML chains fed from a precharged input, one clock

* corner, replaced by run.sh for ss
.lib cornerMOSlv.lib mos_tt
.param vdd = 1.2
.temp 25
.option seed=1

* dcml_buf_1 and ldcml_buf_1, extracted or schematic, copied in by run.sh
.include cells.spice

.param vbias = 0.7
.param period = 2n
.param edge = 20p
.param drop = 150p
.param lift = 50p

* supplies and clock
VDD vdd 0 {vdd}
VBIAS vbias 0 {vbias}
VCLK clk 0 PULSE(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})

* precharged input
* Both pins stay high while CLK is low, and one falls to 0 V in 150 ps from
* the middle of the rising CLK edge, as the low side of an unloaded stage does.
* A falls in cycles 0 (settling) and 2, A_N in cycle 1.
VA a 0 PULSE({vdd} 0 {period/2+edge/2} {drop} {lift} {period/2-drop} {2*period})
VA_N a_n 0 PULSE({vdd} 0 {3*period/2+edge/2} {drop} {lift} {period/2-drop} {2*period})

* three DCML stages before each LDCML, 12 stages and a DCML load
X3_1 a a_n clk vbias chain3_y1 chain3_yn1 vdd 0 dcml_buf_1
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
X3_load chain3_y12 chain3_yn12 clk vbias chain3_load chain3_load_n vdd 0 dcml_buf_1

* two DCML stages before each LDCML, 12 stages and a DCML load
X2_1 a a_n clk vbias chain2_y1 chain2_yn1 vdd 0 dcml_buf_1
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
X2_load chain2_y12 chain2_yn12 clk vbias chain2_load chain2_load_n vdd 0 dcml_buf_1

* one DCML stage before each LDCML, 12 stages and a DCML load
X1_1 a a_n clk vbias chain1_y1 chain1_yn1 vdd 0 dcml_buf_1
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
X1_load chain1_y12 chain1_yn12 clk vbias chain1_load chain1_load_n vdd 0 dcml_buf_1
.control
set noaskquit
tran 1p 6.1n 0 2p

let supply = v(vdd)[0]
let target = 0.3 * supply

* rows: chain cycle data stage latched vdd diff high low t_target
* chain is the number of DCML stages before each LDCML
* t_target from CLK rise to the right-signed diff reaching 0.30 VDD, -1 if never
foreach dcml 3 2 1
  let period = $dcml + 1
  let cycle = 1
  while cycle < 3
    let t_rise = 1n + 2n * cycle
    let t_sample = t_rise + 1n - 20p
    let data = cycle - 2 * floor(cycle / 2)
    let sign = 2 * data - 1
    let index = 1
    while index <= 12
      let latched = 0
      if index - period * floor(index / period) eq 0
        let latched = 1
      end
      let right_way = sign * (v(chain{$dcml}_y$&index) - v(chain{$dcml}_yn$&index))

      * a failed find leaves its field empty, so the row is rejected
      unlet diff high low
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
