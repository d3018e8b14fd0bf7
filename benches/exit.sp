* ibcel exit: dr2cmos_1 fed by an ldcml_buf_1 at depth 4, 500 MHz
* Written by tclsh benches/exit/write.tcl, which --check compares with this deck; edit the script, not the deck.
* data 1010 to settle, then 32 measured cycles of random bits with seed 1:
* 01010011101100110000111110101110

.param period = 2n
.param edge = 30p
.param drop = 150p
.param lift = 50p
.param source_load = 5f
.param dcml_root_rest = 9.4f
.param dcml_leaf_rest = 16.5f
.param sense_rest = 3.2f

* supplies and port clock
vdd vdd 0 {vdd}
vbias vbias 0 {vbias}
vclk clk 0 pulse(0 {vdd} {period/2 - edge/2} {edge} {edge} {period/2 - edge} {period})

* clock trees
* clk_dcml is the port through two inv_1 and clk_sense the port through one. The capacitors stand
* for the root's three other leaf inverters (3.1 fF each), the rest of a leaf's 21 fF beside the
* chain's four clock pins, and the other dr2cmos_1 clock pin of the pair of lanes (3.2 fF in the schematic).
xdcml_root clk dcml_root vdd 0 inv_1
xdcml_leaf dcml_root clk_dcml vdd 0 inv_1
xsense clk clk_sense vdd 0 inv_1
cdcml_root dcml_root 0 {dcml_root_rest}
cdcml_leaf clk_dcml 0 {dcml_leaf_rest}
csense clk_sense 0 {sense_rest}

* precharged sources
* Each input is a node of source_load that a switch lifts while clk_dcml is low and another drops
* while clk_dcml is high in a cycle of its value. The time constants are a third of drop and lift,
* so the input that falls is within 5 % of 0 V by 150 ps after clk_dcml crosses VDD/2.
.model lift_switch sw vt={-vdd/2} vh=0 ron={lift/(3*source_load)} roff=1e12
.model drop_switch sw vt={vdd/2} vh=0 ron={drop/(3*source_load)} roff=1e12
ca a 0 {source_load}
ca_n a_n 0 {source_load}
slift_a a vdd 0 clk_dcml lift_switch
slift_a_n a_n vdd 0 clk_dcml lift_switch
bdrop_a drop_a 0 v=v(clk_dcml)*v(zero)/{vdd}
bdrop_a_n drop_a_n 0 v=v(clk_dcml)*v(one)/{vdd}
sdrop_a a 0 drop_a 0 drop_switch
sdrop_a_n a_n 0 drop_a_n 0 drop_switch

* data, A falling on a 0 and A_N on a 1
vzero zero 0 pwl(0 0
+ {1*period + period/4} 0 {1*period + period/4 + edge} {vdd}
+ {2*period + period/4} {vdd} {2*period + period/4 + edge} 0
+ {3*period + period/4} 0 {3*period + period/4 + edge} {vdd}
+ {5*period + period/4} {vdd} {5*period + period/4 + edge} 0
+ {6*period + period/4} 0 {6*period + period/4 + edge} {vdd}
+ {7*period + period/4} {vdd} {7*period + period/4 + edge} 0
+ {8*period + period/4} 0 {8*period + period/4 + edge} {vdd}
+ {10*period + period/4} {vdd} {10*period + period/4 + edge} 0
+ {13*period + period/4} 0 {13*period + period/4 + edge} {vdd}
+ {14*period + period/4} {vdd} {14*period + period/4 + edge} 0
+ {16*period + period/4} 0 {16*period + period/4 + edge} {vdd}
+ {18*period + period/4} {vdd} {18*period + period/4 + edge} 0
+ {20*period + period/4} 0 {20*period + period/4 + edge} {vdd}
+ {24*period + period/4} {vdd} {24*period + period/4 + edge} 0
+ {29*period + period/4} 0 {29*period + period/4 + edge} {vdd}
+ {30*period + period/4} {vdd} {30*period + period/4 + edge} 0
+ {31*period + period/4} 0 {31*period + period/4 + edge} {vdd}
+ {32*period + period/4} {vdd} {32*period + period/4 + edge} 0
+ {35*period + period/4} 0 {35*period + period/4 + edge} {vdd})
vone one 0 pwl(0 {vdd}
+ {1*period + period/4} {vdd} {1*period + period/4 + edge} 0
+ {2*period + period/4} 0 {2*period + period/4 + edge} {vdd}
+ {3*period + period/4} {vdd} {3*period + period/4 + edge} 0
+ {5*period + period/4} 0 {5*period + period/4 + edge} {vdd}
+ {6*period + period/4} {vdd} {6*period + period/4 + edge} 0
+ {7*period + period/4} 0 {7*period + period/4 + edge} {vdd}
+ {8*period + period/4} {vdd} {8*period + period/4 + edge} 0
+ {10*period + period/4} 0 {10*period + period/4 + edge} {vdd}
+ {13*period + period/4} {vdd} {13*period + period/4 + edge} 0
+ {14*period + period/4} 0 {14*period + period/4 + edge} {vdd}
+ {16*period + period/4} {vdd} {16*period + period/4 + edge} 0
+ {18*period + period/4} 0 {18*period + period/4 + edge} {vdd}
+ {20*period + period/4} {vdd} {20*period + period/4 + edge} 0
+ {24*period + period/4} 0 {24*period + period/4 + edge} {vdd}
+ {29*period + period/4} {vdd} {29*period + period/4 + edge} 0
+ {30*period + period/4} 0 {30*period + period/4 + edge} {vdd}
+ {31*period + period/4} {vdd} {31*period + period/4 + edge} 0
+ {32*period + period/4} 0 {32*period + period/4 + edge} {vdd}
+ {35*period + period/4} {vdd} {35*period + period/4 + edge} 0)

* DDDL chain
xstage1 a a_n clk_dcml vbias y1 y1_n vdd 0 dcml_buf_1
xstage2 y1 y1_n clk_dcml vbias y2 y2_n vdd 0 dcml_buf_1
xstage3 y2 y2_n clk_dcml vbias y3 y3_n vdd 0 dcml_buf_1
xstage4 y3 y3_n clk_dcml vbias y4 y4_n vdd 0 ldcml_buf_1

* exit and its output load
xexit y4 y4_n clk_sense q vdd 0 dr2cmos_1
xoutput q q_n vdd 0 inv_1

.tran 10p {37*period}

* clocks in cycle 4
.meas tran dcml_clock_delay trig v(clk) val={vdd/2} rise=1 td={4*period + period/4} targ v(clk_dcml) val={vdd/2} rise=1 td={4*period + period/4}
.meas tran dcml_clock_slew trig v(clk_dcml) val={0.2*vdd} rise=1 td={4*period + period/4} targ v(clk_dcml) val={0.8*vdd} rise=1 td={4*period + period/4}
.meas tran sense_clock_slew trig v(clk_sense) val={0.2*vdd} rise=1 td={4*period + period/4} targ v(clk_sense) val={0.8*vdd} rise=1 td={4*period + period/4}
.meas tran sense_after_dcml trig v(clk_dcml) val={vdd/2} rise=1 td={4*period + period/4} targ v(clk_sense) val={vdd/2} rise=1 td={4*period + period/4}
.meas tran sense_before_precharge trig v(clk_sense) val={vdd/2} rise=1 td={4*period + period/4} targ v(clk_dcml) val={vdd/2} fall=1 td={4*period + period/4}

* every measured cycle: input at the sense edge, Q just before the next, and the 0.30 VDD time
.meas tran input_4 find par('v(y4_n) - v(y4)') when v(clk_sense)={vdd/2} rise=1 td={(4+1)*period - period/4}
.meas tran q_4 find v(q) at={(4+2)*period - edge}
.meas tran error_4 param='q_4 > 0.1*vdd ? 1 : 0'
.meas tran resolve_4 trig v(clk_dcml) val={vdd/2} rise=1 td={4*period + period/4} targ par('v(y4_n) - v(y4)') val={0.3*vdd} rise=1 td={4*period + period/4}
.meas tran input_5 find par('v(y4) - v(y4_n)') when v(clk_sense)={vdd/2} rise=1 td={(5+1)*period - period/4}
.meas tran q_5 find v(q) at={(5+2)*period - edge}
.meas tran error_5 param='q_5 < 0.9*vdd ? 1 : 0'
.meas tran resolve_5 trig v(clk_dcml) val={vdd/2} rise=1 td={5*period + period/4} targ par('v(y4) - v(y4_n)') val={0.3*vdd} rise=1 td={5*period + period/4}
.meas tran input_6 find par('v(y4_n) - v(y4)') when v(clk_sense)={vdd/2} rise=1 td={(6+1)*period - period/4}
.meas tran q_6 find v(q) at={(6+2)*period - edge}
.meas tran error_6 param='q_6 > 0.1*vdd ? 1 : 0'
.meas tran resolve_6 trig v(clk_dcml) val={vdd/2} rise=1 td={6*period + period/4} targ par('v(y4_n) - v(y4)') val={0.3*vdd} rise=1 td={6*period + period/4}
.meas tran input_7 find par('v(y4) - v(y4_n)') when v(clk_sense)={vdd/2} rise=1 td={(7+1)*period - period/4}
.meas tran q_7 find v(q) at={(7+2)*period - edge}
.meas tran error_7 param='q_7 < 0.9*vdd ? 1 : 0'
.meas tran resolve_7 trig v(clk_dcml) val={vdd/2} rise=1 td={7*period + period/4} targ par('v(y4) - v(y4_n)') val={0.3*vdd} rise=1 td={7*period + period/4}
.meas tran input_8 find par('v(y4_n) - v(y4)') when v(clk_sense)={vdd/2} rise=1 td={(8+1)*period - period/4}
.meas tran q_8 find v(q) at={(8+2)*period - edge}
.meas tran error_8 param='q_8 > 0.1*vdd ? 1 : 0'
.meas tran resolve_8 trig v(clk_dcml) val={vdd/2} rise=1 td={8*period + period/4} targ par('v(y4_n) - v(y4)') val={0.3*vdd} rise=1 td={8*period + period/4}
.meas tran input_9 find par('v(y4_n) - v(y4)') when v(clk_sense)={vdd/2} rise=1 td={(9+1)*period - period/4}
.meas tran q_9 find v(q) at={(9+2)*period - edge}
.meas tran error_9 param='q_9 > 0.1*vdd ? 1 : 0'
.meas tran resolve_9 trig v(clk_dcml) val={vdd/2} rise=1 td={9*period + period/4} targ par('v(y4_n) - v(y4)') val={0.3*vdd} rise=1 td={9*period + period/4}
.meas tran input_10 find par('v(y4) - v(y4_n)') when v(clk_sense)={vdd/2} rise=1 td={(10+1)*period - period/4}
.meas tran q_10 find v(q) at={(10+2)*period - edge}
.meas tran error_10 param='q_10 < 0.9*vdd ? 1 : 0'
.meas tran resolve_10 trig v(clk_dcml) val={vdd/2} rise=1 td={10*period + period/4} targ par('v(y4) - v(y4_n)') val={0.3*vdd} rise=1 td={10*period + period/4}
.meas tran input_11 find par('v(y4) - v(y4_n)') when v(clk_sense)={vdd/2} rise=1 td={(11+1)*period - period/4}
.meas tran q_11 find v(q) at={(11+2)*period - edge}
.meas tran error_11 param='q_11 < 0.9*vdd ? 1 : 0'
.meas tran resolve_11 trig v(clk_dcml) val={vdd/2} rise=1 td={11*period + period/4} targ par('v(y4) - v(y4_n)') val={0.3*vdd} rise=1 td={11*period + period/4}
.meas tran input_12 find par('v(y4) - v(y4_n)') when v(clk_sense)={vdd/2} rise=1 td={(12+1)*period - period/4}
.meas tran q_12 find v(q) at={(12+2)*period - edge}
.meas tran error_12 param='q_12 < 0.9*vdd ? 1 : 0'
.meas tran resolve_12 trig v(clk_dcml) val={vdd/2} rise=1 td={12*period + period/4} targ par('v(y4) - v(y4_n)') val={0.3*vdd} rise=1 td={12*period + period/4}
.meas tran input_13 find par('v(y4_n) - v(y4)') when v(clk_sense)={vdd/2} rise=1 td={(13+1)*period - period/4}
.meas tran q_13 find v(q) at={(13+2)*period - edge}
.meas tran error_13 param='q_13 > 0.1*vdd ? 1 : 0'
.meas tran resolve_13 trig v(clk_dcml) val={vdd/2} rise=1 td={13*period + period/4} targ par('v(y4_n) - v(y4)') val={0.3*vdd} rise=1 td={13*period + period/4}
.meas tran input_14 find par('v(y4) - v(y4_n)') when v(clk_sense)={vdd/2} rise=1 td={(14+1)*period - period/4}
.meas tran q_14 find v(q) at={(14+2)*period - edge}
.meas tran error_14 param='q_14 < 0.9*vdd ? 1 : 0'
.meas tran resolve_14 trig v(clk_dcml) val={vdd/2} rise=1 td={14*period + period/4} targ par('v(y4) - v(y4_n)') val={0.3*vdd} rise=1 td={14*period + period/4}
.meas tran input_15 find par('v(y4) - v(y4_n)') when v(clk_sense)={vdd/2} rise=1 td={(15+1)*period - period/4}
.meas tran q_15 find v(q) at={(15+2)*period - edge}
.meas tran error_15 param='q_15 < 0.9*vdd ? 1 : 0'
.meas tran resolve_15 trig v(clk_dcml) val={vdd/2} rise=1 td={15*period + period/4} targ par('v(y4) - v(y4_n)') val={0.3*vdd} rise=1 td={15*period + period/4}
.meas tran input_16 find par('v(y4_n) - v(y4)') when v(clk_sense)={vdd/2} rise=1 td={(16+1)*period - period/4}
.meas tran q_16 find v(q) at={(16+2)*period - edge}
.meas tran error_16 param='q_16 > 0.1*vdd ? 1 : 0'
.meas tran resolve_16 trig v(clk_dcml) val={vdd/2} rise=1 td={16*period + period/4} targ par('v(y4_n) - v(y4)') val={0.3*vdd} rise=1 td={16*period + period/4}
.meas tran input_17 find par('v(y4_n) - v(y4)') when v(clk_sense)={vdd/2} rise=1 td={(17+1)*period - period/4}
.meas tran q_17 find v(q) at={(17+2)*period - edge}
.meas tran error_17 param='q_17 > 0.1*vdd ? 1 : 0'
.meas tran resolve_17 trig v(clk_dcml) val={vdd/2} rise=1 td={17*period + period/4} targ par('v(y4_n) - v(y4)') val={0.3*vdd} rise=1 td={17*period + period/4}
.meas tran input_18 find par('v(y4) - v(y4_n)') when v(clk_sense)={vdd/2} rise=1 td={(18+1)*period - period/4}
.meas tran q_18 find v(q) at={(18+2)*period - edge}
.meas tran error_18 param='q_18 < 0.9*vdd ? 1 : 0'
.meas tran resolve_18 trig v(clk_dcml) val={vdd/2} rise=1 td={18*period + period/4} targ par('v(y4) - v(y4_n)') val={0.3*vdd} rise=1 td={18*period + period/4}
.meas tran input_19 find par('v(y4) - v(y4_n)') when v(clk_sense)={vdd/2} rise=1 td={(19+1)*period - period/4}
.meas tran q_19 find v(q) at={(19+2)*period - edge}
.meas tran error_19 param='q_19 < 0.9*vdd ? 1 : 0'
.meas tran resolve_19 trig v(clk_dcml) val={vdd/2} rise=1 td={19*period + period/4} targ par('v(y4) - v(y4_n)') val={0.3*vdd} rise=1 td={19*period + period/4}
.meas tran input_20 find par('v(y4_n) - v(y4)') when v(clk_sense)={vdd/2} rise=1 td={(20+1)*period - period/4}
.meas tran q_20 find v(q) at={(20+2)*period - edge}
.meas tran error_20 param='q_20 > 0.1*vdd ? 1 : 0'
.meas tran resolve_20 trig v(clk_dcml) val={vdd/2} rise=1 td={20*period + period/4} targ par('v(y4_n) - v(y4)') val={0.3*vdd} rise=1 td={20*period + period/4}
.meas tran input_21 find par('v(y4_n) - v(y4)') when v(clk_sense)={vdd/2} rise=1 td={(21+1)*period - period/4}
.meas tran q_21 find v(q) at={(21+2)*period - edge}
.meas tran error_21 param='q_21 > 0.1*vdd ? 1 : 0'
.meas tran resolve_21 trig v(clk_dcml) val={vdd/2} rise=1 td={21*period + period/4} targ par('v(y4_n) - v(y4)') val={0.3*vdd} rise=1 td={21*period + period/4}
.meas tran input_22 find par('v(y4_n) - v(y4)') when v(clk_sense)={vdd/2} rise=1 td={(22+1)*period - period/4}
.meas tran q_22 find v(q) at={(22+2)*period - edge}
.meas tran error_22 param='q_22 > 0.1*vdd ? 1 : 0'
.meas tran resolve_22 trig v(clk_dcml) val={vdd/2} rise=1 td={22*period + period/4} targ par('v(y4_n) - v(y4)') val={0.3*vdd} rise=1 td={22*period + period/4}
.meas tran input_23 find par('v(y4_n) - v(y4)') when v(clk_sense)={vdd/2} rise=1 td={(23+1)*period - period/4}
.meas tran q_23 find v(q) at={(23+2)*period - edge}
.meas tran error_23 param='q_23 > 0.1*vdd ? 1 : 0'
.meas tran resolve_23 trig v(clk_dcml) val={vdd/2} rise=1 td={23*period + period/4} targ par('v(y4_n) - v(y4)') val={0.3*vdd} rise=1 td={23*period + period/4}
.meas tran input_24 find par('v(y4) - v(y4_n)') when v(clk_sense)={vdd/2} rise=1 td={(24+1)*period - period/4}
.meas tran q_24 find v(q) at={(24+2)*period - edge}
.meas tran error_24 param='q_24 < 0.9*vdd ? 1 : 0'
.meas tran resolve_24 trig v(clk_dcml) val={vdd/2} rise=1 td={24*period + period/4} targ par('v(y4) - v(y4_n)') val={0.3*vdd} rise=1 td={24*period + period/4}
.meas tran input_25 find par('v(y4) - v(y4_n)') when v(clk_sense)={vdd/2} rise=1 td={(25+1)*period - period/4}
.meas tran q_25 find v(q) at={(25+2)*period - edge}
.meas tran error_25 param='q_25 < 0.9*vdd ? 1 : 0'
.meas tran resolve_25 trig v(clk_dcml) val={vdd/2} rise=1 td={25*period + period/4} targ par('v(y4) - v(y4_n)') val={0.3*vdd} rise=1 td={25*period + period/4}
.meas tran input_26 find par('v(y4) - v(y4_n)') when v(clk_sense)={vdd/2} rise=1 td={(26+1)*period - period/4}
.meas tran q_26 find v(q) at={(26+2)*period - edge}
.meas tran error_26 param='q_26 < 0.9*vdd ? 1 : 0'
.meas tran resolve_26 trig v(clk_dcml) val={vdd/2} rise=1 td={26*period + period/4} targ par('v(y4) - v(y4_n)') val={0.3*vdd} rise=1 td={26*period + period/4}
.meas tran input_27 find par('v(y4) - v(y4_n)') when v(clk_sense)={vdd/2} rise=1 td={(27+1)*period - period/4}
.meas tran q_27 find v(q) at={(27+2)*period - edge}
.meas tran error_27 param='q_27 < 0.9*vdd ? 1 : 0'
.meas tran resolve_27 trig v(clk_dcml) val={vdd/2} rise=1 td={27*period + period/4} targ par('v(y4) - v(y4_n)') val={0.3*vdd} rise=1 td={27*period + period/4}
.meas tran input_28 find par('v(y4) - v(y4_n)') when v(clk_sense)={vdd/2} rise=1 td={(28+1)*period - period/4}
.meas tran q_28 find v(q) at={(28+2)*period - edge}
.meas tran error_28 param='q_28 < 0.9*vdd ? 1 : 0'
.meas tran resolve_28 trig v(clk_dcml) val={vdd/2} rise=1 td={28*period + period/4} targ par('v(y4) - v(y4_n)') val={0.3*vdd} rise=1 td={28*period + period/4}
.meas tran input_29 find par('v(y4_n) - v(y4)') when v(clk_sense)={vdd/2} rise=1 td={(29+1)*period - period/4}
.meas tran q_29 find v(q) at={(29+2)*period - edge}
.meas tran error_29 param='q_29 > 0.1*vdd ? 1 : 0'
.meas tran resolve_29 trig v(clk_dcml) val={vdd/2} rise=1 td={29*period + period/4} targ par('v(y4_n) - v(y4)') val={0.3*vdd} rise=1 td={29*period + period/4}
.meas tran input_30 find par('v(y4) - v(y4_n)') when v(clk_sense)={vdd/2} rise=1 td={(30+1)*period - period/4}
.meas tran q_30 find v(q) at={(30+2)*period - edge}
.meas tran error_30 param='q_30 < 0.9*vdd ? 1 : 0'
.meas tran resolve_30 trig v(clk_dcml) val={vdd/2} rise=1 td={30*period + period/4} targ par('v(y4) - v(y4_n)') val={0.3*vdd} rise=1 td={30*period + period/4}
.meas tran input_31 find par('v(y4_n) - v(y4)') when v(clk_sense)={vdd/2} rise=1 td={(31+1)*period - period/4}
.meas tran q_31 find v(q) at={(31+2)*period - edge}
.meas tran error_31 param='q_31 > 0.1*vdd ? 1 : 0'
.meas tran resolve_31 trig v(clk_dcml) val={vdd/2} rise=1 td={31*period + period/4} targ par('v(y4_n) - v(y4)') val={0.3*vdd} rise=1 td={31*period + period/4}
.meas tran input_32 find par('v(y4) - v(y4_n)') when v(clk_sense)={vdd/2} rise=1 td={(32+1)*period - period/4}
.meas tran q_32 find v(q) at={(32+2)*period - edge}
.meas tran error_32 param='q_32 < 0.9*vdd ? 1 : 0'
.meas tran resolve_32 trig v(clk_dcml) val={vdd/2} rise=1 td={32*period + period/4} targ par('v(y4) - v(y4_n)') val={0.3*vdd} rise=1 td={32*period + period/4}
.meas tran input_33 find par('v(y4) - v(y4_n)') when v(clk_sense)={vdd/2} rise=1 td={(33+1)*period - period/4}
.meas tran q_33 find v(q) at={(33+2)*period - edge}
.meas tran error_33 param='q_33 < 0.9*vdd ? 1 : 0'
.meas tran resolve_33 trig v(clk_dcml) val={vdd/2} rise=1 td={33*period + period/4} targ par('v(y4) - v(y4_n)') val={0.3*vdd} rise=1 td={33*period + period/4}
.meas tran input_34 find par('v(y4) - v(y4_n)') when v(clk_sense)={vdd/2} rise=1 td={(34+1)*period - period/4}
.meas tran q_34 find v(q) at={(34+2)*period - edge}
.meas tran error_34 param='q_34 < 0.9*vdd ? 1 : 0'
.meas tran resolve_34 trig v(clk_dcml) val={vdd/2} rise=1 td={34*period + period/4} targ par('v(y4) - v(y4_n)') val={0.3*vdd} rise=1 td={34*period + period/4}
.meas tran input_35 find par('v(y4_n) - v(y4)') when v(clk_sense)={vdd/2} rise=1 td={(35+1)*period - period/4}
.meas tran q_35 find v(q) at={(35+2)*period - edge}
.meas tran error_35 param='q_35 > 0.1*vdd ? 1 : 0'
.meas tran resolve_35 trig v(clk_dcml) val={vdd/2} rise=1 td={35*period + period/4} targ par('v(y4_n) - v(y4)') val={0.3*vdd} rise=1 td={35*period + period/4}

* figures
.meas tran least_input_one param='min(input_5, min(input_7, min(input_10, min(input_11, min(input_12, min(input_14, min(input_15, min(input_18, min(input_19, min(input_24, min(input_25, min(input_26, min(input_27, min(input_28, min(input_30, min(input_32, min(input_33, input_34)))))))))))))))))'
.meas tran least_input_zero param='min(input_4, min(input_6, min(input_8, min(input_9, min(input_13, min(input_16, min(input_17, min(input_20, min(input_21, min(input_22, min(input_23, min(input_29, min(input_31, input_35)))))))))))))'
.meas tran earliest_resolve_one param='min(resolve_5, min(resolve_7, min(resolve_10, min(resolve_11, min(resolve_12, min(resolve_14, min(resolve_15, min(resolve_18, min(resolve_19, min(resolve_24, min(resolve_25, min(resolve_26, min(resolve_27, min(resolve_28, min(resolve_30, min(resolve_32, min(resolve_33, resolve_34)))))))))))))))))'
.meas tran latest_resolve_one param='max(resolve_5, max(resolve_7, max(resolve_10, max(resolve_11, max(resolve_12, max(resolve_14, max(resolve_15, max(resolve_18, max(resolve_19, max(resolve_24, max(resolve_25, max(resolve_26, max(resolve_27, max(resolve_28, max(resolve_30, max(resolve_32, max(resolve_33, resolve_34)))))))))))))))))'
.meas tran earliest_resolve_zero param='min(resolve_4, min(resolve_6, min(resolve_8, min(resolve_9, min(resolve_13, min(resolve_16, min(resolve_17, min(resolve_20, min(resolve_21, min(resolve_22, min(resolve_23, min(resolve_29, min(resolve_31, resolve_35)))))))))))))'
.meas tran latest_resolve_zero param='max(resolve_4, max(resolve_6, max(resolve_8, max(resolve_9, max(resolve_13, max(resolve_16, max(resolve_17, max(resolve_20, max(resolve_21, max(resolve_22, max(resolve_23, max(resolve_29, max(resolve_31, resolve_35)))))))))))))'
.meas tran dr2cmos_1_errors param='error_4 + error_5 + error_6 + error_7 + error_8 + error_9 + error_10 + error_11 + error_12 + error_13 + error_14 + error_15 + error_16 + error_17 + error_18 + error_19 + error_20 + error_21 + error_22 + error_23 + error_24 + error_25 + error_26 + error_27 + error_28 + error_29 + error_30 + error_31 + error_32 + error_33 + error_34 + error_35'

.end
