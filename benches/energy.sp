* ibcel energy per cycle of four-stage chains at 100 MHz

.param period = 10n
.param edge = 30p
.param launch = {edge/2}
.param drop = 150p
.param lift = 50p
.param switch_resistance = 1k
.param cycles = 32
.param stages = 4
.param start = {4*period}
.param stop = {36*period}
.param meter = 1p

* supplies
vmeas_dcml vdd_dcml 0 {vdd}
vmeas_ldcml vdd_ldcml 0 {vdd}
vmeas_inv vdd_inv 0 {vdd}
vclock_dcml clock_supply_dcml 0 {vdd}
vclock_ldcml clock_supply_ldcml 0 {vdd}
vload vdd_load 0 {vdd}
vbias vbias 0 {vbias}

* clocks
* Evaluate takes the first half of each cycle, so every cycle ends quiet, in precharge.
* The load stages run on clock_load, so the clock meters see the four measured stages only.
vclock_bar clock_bar 0 pulse({vdd} 0 0 {edge} {edge} {period/2 - edge} {period})
vclock_load clock_load 0 pulse(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})

* ideal clock inverters
* The pull-up takes its control from ground to the input, so it closes while the input is low.
.model pull_up sw vt={-vdd/2} vh=0 ron={switch_resistance} roff=1e12
.model pull_down sw vt={vdd/2} vh=0 ron={switch_resistance} roff=1e12
sdcml_up clock_dcml clock_supply_dcml 0 clock_bar pull_up
sdcml_down clock_dcml 0 clock_bar 0 pull_down
sldcml_up clock_ldcml clock_supply_ldcml 0 clock_bar pull_up
sldcml_down clock_ldcml 0 clock_bar 0 pull_down

* precharged drivers
* A falls in evaluate when the data is 0, A_N when it is 1, and both rise as CLK falls.
* data 1010 to settle, then 16 changes in the 32 measured cycles, placed by a shuffle with seed 1 (benches/energy/pattern.tcl)
va a 0 pwl(0 {vdd}
+ {1*period + launch} {vdd} {1*period + launch + drop} 0 {1.5*period + launch} 0 {1.5*period + launch + lift} {vdd}
+ {3*period + launch} {vdd} {3*period + launch + drop} 0 {3.5*period + launch} 0 {3.5*period + launch + lift} {vdd}
+ {6*period + launch} {vdd} {6*period + launch + drop} 0 {6.5*period + launch} 0 {6.5*period + launch + lift} {vdd}
+ {7*period + launch} {vdd} {7*period + launch + drop} 0 {7.5*period + launch} 0 {7.5*period + launch + lift} {vdd}
+ {9*period + launch} {vdd} {9*period + launch + drop} 0 {9.5*period + launch} 0 {9.5*period + launch + lift} {vdd}
+ {10*period + launch} {vdd} {10*period + launch + drop} 0 {10.5*period + launch} 0 {10.5*period + launch + lift} {vdd}
+ {11*period + launch} {vdd} {11*period + launch + drop} 0 {11.5*period + launch} 0 {11.5*period + launch + lift} {vdd}
+ {16*period + launch} {vdd} {16*period + launch + drop} 0 {16.5*period + launch} 0 {16.5*period + launch + lift} {vdd}
+ {17*period + launch} {vdd} {17*period + launch + drop} 0 {17.5*period + launch} 0 {17.5*period + launch + lift} {vdd}
+ {21*period + launch} {vdd} {21*period + launch + drop} 0 {21.5*period + launch} 0 {21.5*period + launch + lift} {vdd}
+ {22*period + launch} {vdd} {22*period + launch + drop} 0 {22.5*period + launch} 0 {22.5*period + launch + lift} {vdd}
+ {25*period + launch} {vdd} {25*period + launch + drop} 0 {25.5*period + launch} 0 {25.5*period + launch + lift} {vdd}
+ {30*period + launch} {vdd} {30*period + launch + drop} 0 {30.5*period + launch} 0 {30.5*period + launch + lift} {vdd}
+ {32*period + launch} {vdd} {32*period + launch + drop} 0 {32.5*period + launch} 0 {32.5*period + launch + lift} {vdd}
+ {35*period + launch} {vdd} {35*period + launch + drop} 0 {35.5*period + launch} 0 {35.5*period + launch + lift} {vdd})
va_n a_n 0 pwl(0 {vdd}
+ {0*period + launch} {vdd} {0*period + launch + drop} 0 {0.5*period + launch} 0 {0.5*period + launch + lift} {vdd}
+ {2*period + launch} {vdd} {2*period + launch + drop} 0 {2.5*period + launch} 0 {2.5*period + launch + lift} {vdd}
+ {4*period + launch} {vdd} {4*period + launch + drop} 0 {4.5*period + launch} 0 {4.5*period + launch + lift} {vdd}
+ {5*period + launch} {vdd} {5*period + launch + drop} 0 {5.5*period + launch} 0 {5.5*period + launch + lift} {vdd}
+ {8*period + launch} {vdd} {8*period + launch + drop} 0 {8.5*period + launch} 0 {8.5*period + launch + lift} {vdd}
+ {12*period + launch} {vdd} {12*period + launch + drop} 0 {12.5*period + launch} 0 {12.5*period + launch + lift} {vdd}
+ {13*period + launch} {vdd} {13*period + launch + drop} 0 {13.5*period + launch} 0 {13.5*period + launch + lift} {vdd}
+ {14*period + launch} {vdd} {14*period + launch + drop} 0 {14.5*period + launch} 0 {14.5*period + launch + lift} {vdd}
+ {15*period + launch} {vdd} {15*period + launch + drop} 0 {15.5*period + launch} 0 {15.5*period + launch + lift} {vdd}
+ {18*period + launch} {vdd} {18*period + launch + drop} 0 {18.5*period + launch} 0 {18.5*period + launch + lift} {vdd}
+ {19*period + launch} {vdd} {19*period + launch + drop} 0 {19.5*period + launch} 0 {19.5*period + launch + lift} {vdd}
+ {20*period + launch} {vdd} {20*period + launch + drop} 0 {20.5*period + launch} 0 {20.5*period + launch + lift} {vdd}
+ {23*period + launch} {vdd} {23*period + launch + drop} 0 {23.5*period + launch} 0 {23.5*period + launch + lift} {vdd}
+ {24*period + launch} {vdd} {24*period + launch + drop} 0 {24.5*period + launch} 0 {24.5*period + launch + lift} {vdd}
+ {26*period + launch} {vdd} {26*period + launch + drop} 0 {26.5*period + launch} 0 {26.5*period + launch + lift} {vdd}
+ {27*period + launch} {vdd} {27*period + launch + drop} 0 {27.5*period + launch} 0 {27.5*period + launch + lift} {vdd}
+ {28*period + launch} {vdd} {28*period + launch + drop} 0 {28.5*period + launch} 0 {28.5*period + launch + lift} {vdd}
+ {29*period + launch} {vdd} {29*period + launch + drop} 0 {29.5*period + launch} 0 {29.5*period + launch + lift} {vdd}
+ {31*period + launch} {vdd} {31*period + launch + drop} 0 {31.5*period + launch} 0 {31.5*period + launch + lift} {vdd}
+ {33*period + launch} {vdd} {33*period + launch + drop} 0 {33.5*period + launch} 0 {33.5*period + launch + lift} {vdd}
+ {34*period + launch} {vdd} {34*period + launch + drop} 0 {34.5*period + launch} 0 {34.5*period + launch + lift} {vdd})

* dcml_buf_1 chain
xdcml1 a a_n clock_dcml vbias dcml1 dcml1_n vdd_dcml 0 dcml_buf_1
xdcml2 dcml1 dcml1_n clock_dcml vbias dcml2 dcml2_n vdd_dcml 0 dcml_buf_1
xdcml3 dcml2 dcml2_n clock_dcml vbias dcml3 dcml3_n vdd_dcml 0 dcml_buf_1
xdcml4 dcml3 dcml3_n clock_dcml vbias dcml4 dcml4_n vdd_dcml 0 dcml_buf_1
xdcml5 dcml4 dcml4_n clock_load vbias dcml5 dcml5_n vdd_load 0 dcml_buf_1

* ldcml_buf_1 chain
xldcml1 a a_n clock_ldcml vbias ldcml1 ldcml1_n vdd_ldcml 0 ldcml_buf_1
xldcml2 ldcml1 ldcml1_n clock_ldcml vbias ldcml2 ldcml2_n vdd_ldcml 0 ldcml_buf_1
xldcml3 ldcml2 ldcml2_n clock_ldcml vbias ldcml3 ldcml3_n vdd_ldcml 0 ldcml_buf_1
xldcml4 ldcml3 ldcml3_n clock_ldcml vbias ldcml4 ldcml4_n vdd_ldcml 0 ldcml_buf_1
xldcml5 ldcml4 ldcml4_n clock_load vbias ldcml5 ldcml5_n vdd_load 0 ldcml_buf_1

* inv_1 chain, input changing every cycle
vinv inv0 0 pulse(0 {vdd} {launch} {edge} {edge} {period - edge} {2*period})
xinv1 inv0 inv1 vdd_inv 0 inv_1
xinv2 inv1 inv2 vdd_inv 0 inv_1
xinv3 inv2 inv3 vdd_inv 0 inv_1
xinv4 inv3 inv4 vdd_inv 0 inv_1
xinv5 inv4 inv5 vdd_load 0 inv_1

.tran 100p {stop}

* charge meters, 1 V per pC
* A capacitor integrates each supply current in the simulator's own steps, because .meas integ fits
* parabolas across the current spikes of the edges and missed the stand-ins' charge by up to a fifth at a 10 ps step.
* ngspice counts the current a supply delivers as negative, and each meter turns it round, once, by its gain of -1.
fmeter_dcml_supply 0 meter_dcml_supply vmeas_dcml -1
cmeter_dcml_supply meter_dcml_supply 0 {meter}
fmeter_dcml_clock 0 meter_dcml_clock vclock_dcml -1
cmeter_dcml_clock meter_dcml_clock 0 {meter}
fmeter_ldcml_supply 0 meter_ldcml_supply vmeas_ldcml -1
cmeter_ldcml_supply meter_ldcml_supply 0 {meter}
fmeter_ldcml_clock 0 meter_ldcml_clock vclock_ldcml -1
cmeter_ldcml_clock meter_ldcml_clock 0 {meter}
fmeter_inv_supply 0 meter_inv_supply vmeas_inv -1
cmeter_inv_supply meter_inv_supply 0 {meter}
.ic v(meter_dcml_supply)=0 v(meter_dcml_clock)=0 v(meter_ldcml_supply)=0 v(meter_ldcml_clock)=0 v(meter_inv_supply)=0

* charge over the measured cycles
.meas tran dcml_buf_1_supply_start find v(meter_dcml_supply) at={start}
.meas tran dcml_buf_1_supply_stop find v(meter_dcml_supply) at={stop}
.meas tran dcml_buf_1_clock_start find v(meter_dcml_clock) at={start}
.meas tran dcml_buf_1_clock_stop find v(meter_dcml_clock) at={stop}
.meas tran ldcml_buf_1_supply_start find v(meter_ldcml_supply) at={start}
.meas tran ldcml_buf_1_supply_stop find v(meter_ldcml_supply) at={stop}
.meas tran ldcml_buf_1_clock_start find v(meter_ldcml_clock) at={start}
.meas tran ldcml_buf_1_clock_stop find v(meter_ldcml_clock) at={stop}
.meas tran inv_1_supply_start find v(meter_inv_supply) at={start}
.meas tran inv_1_supply_stop find v(meter_inv_supply) at={stop}

* per stage per cycle, fJ
.meas tran dcml_buf_1_supply_fj param='(dcml_buf_1_supply_stop - dcml_buf_1_supply_start) * meter * vdd / cycles / stages * 1e15'
.meas tran dcml_buf_1_clock_fj param='(dcml_buf_1_clock_stop - dcml_buf_1_clock_start) * meter * vdd / cycles / stages * 1e15'
.meas tran ldcml_buf_1_supply_fj param='(ldcml_buf_1_supply_stop - ldcml_buf_1_supply_start) * meter * vdd / cycles / stages * 1e15'
.meas tran ldcml_buf_1_clock_fj param='(ldcml_buf_1_clock_stop - ldcml_buf_1_clock_start) * meter * vdd / cycles / stages * 1e15'
.meas tran inv_1_fj param='(inv_1_supply_stop - inv_1_supply_start) * meter * vdd / cycles / stages * 1e15'
.meas tran dcml_buf_1_fj param='dcml_buf_1_supply_fj + dcml_buf_1_clock_fj'
.meas tran ldcml_buf_1_fj param='ldcml_buf_1_supply_fj + ldcml_buf_1_clock_fj'
.meas tran dcml_buf_1_vs_inv_1 param='dcml_buf_1_fj / inv_1_fj'

.end
