* ibcel four-stage chain swing at 500 MHz

.param period = 2n
.param edge = 30p
.param drop = 150p
.param lift = 50p
.param load = 8f

* supplies and clock
vdd vdd 0 {vdd}
vbias vbias 0 {vbias}
vclk clk 0 pulse(0 {vdd} {period/2 - edge/2} {edge} {edge} {period/2 - edge} {period})

* precharged drivers
* The inputs fall to 0 V in 150 ps, about as far and as fast as the low side of an unloaded stage.
* A_N falls in the first (settling) and third evaluate phases, A in the second.
va a 0 pulse({vdd} 0 {1.5*period} {drop} {lift} {period/2 - drop} {2*period})
va_n a_n 0 pulse({vdd} 0 {period/2} {drop} {lift} {period/2 - drop} {2*period})

* dcml_buf_1 chain
xdcml1 a a_n clk vbias dcml1 dcml1_n vdd 0 dcml_buf_1
xdcml2 dcml1 dcml1_n clk vbias dcml2 dcml2_n vdd 0 dcml_buf_1
xdcml3 dcml2 dcml2_n clk vbias dcml3 dcml3_n vdd 0 dcml_buf_1
xdcml4 dcml3 dcml3_n clk vbias dcml4 dcml4_n vdd 0 dcml_buf_1
xdcml5 dcml4 dcml4_n clk vbias dcml5 dcml5_n vdd 0 dcml_buf_1

* ldcml_buf_1 chain
xldcml1 a a_n clk vbias ldcml1 ldcml1_n vdd 0 ldcml_buf_1
xldcml2 ldcml1 ldcml1_n clk vbias ldcml2 ldcml2_n vdd 0 ldcml_buf_1
xldcml3 ldcml2 ldcml2_n clk vbias ldcml3 ldcml3_n vdd 0 ldcml_buf_1
xldcml4 ldcml3 ldcml3_n clk vbias ldcml4 ldcml4_n vdd 0 ldcml_buf_1
xldcml5 ldcml4 ldcml4_n clk vbias ldcml5 ldcml5_n vdd 0 ldcml_buf_1

* loaded dcml_buf_1 chain
xdcml_loaded1 a a_n clk vbias dcml_loaded1 dcml_loaded1_n vdd 0 dcml_buf_1
xdcml_loaded2 dcml_loaded1 dcml_loaded1_n clk vbias dcml_loaded2 dcml_loaded2_n vdd 0 dcml_buf_1
xdcml_loaded3 dcml_loaded2 dcml_loaded2_n clk vbias dcml_loaded3 dcml_loaded3_n vdd 0 dcml_buf_1
xdcml_loaded4 dcml_loaded3 dcml_loaded3_n clk vbias dcml_loaded4 dcml_loaded4_n vdd 0 dcml_buf_1
xdcml_loaded5 dcml_loaded4 dcml_loaded4_n clk vbias dcml_loaded5 dcml_loaded5_n vdd 0 dcml_buf_1
cdcml_loaded1 dcml_loaded1 0 {load}
cdcml_loaded1_n dcml_loaded1_n 0 {load}
cdcml_loaded2 dcml_loaded2 0 {load}
cdcml_loaded2_n dcml_loaded2_n 0 {load}
cdcml_loaded3 dcml_loaded3 0 {load}
cdcml_loaded3_n dcml_loaded3_n 0 {load}
cdcml_loaded4 dcml_loaded4 0 {load}
cdcml_loaded4_n dcml_loaded4_n 0 {load}
cdcml_loaded5 dcml_loaded5 0 {load}
cdcml_loaded5_n dcml_loaded5_n 0 {load}

* loaded ldcml_buf_1 chain
xldcml_loaded1 a a_n clk vbias ldcml_loaded1 ldcml_loaded1_n vdd 0 ldcml_buf_1
xldcml_loaded2 ldcml_loaded1 ldcml_loaded1_n clk vbias ldcml_loaded2 ldcml_loaded2_n vdd 0 ldcml_buf_1
xldcml_loaded3 ldcml_loaded2 ldcml_loaded2_n clk vbias ldcml_loaded3 ldcml_loaded3_n vdd 0 ldcml_buf_1
xldcml_loaded4 ldcml_loaded3 ldcml_loaded3_n clk vbias ldcml_loaded4 ldcml_loaded4_n vdd 0 ldcml_buf_1
xldcml_loaded5 ldcml_loaded4 ldcml_loaded4_n clk vbias ldcml_loaded5 ldcml_loaded5_n vdd 0 ldcml_buf_1
cldcml_loaded1 ldcml_loaded1 0 {load}
cldcml_loaded1_n ldcml_loaded1_n 0 {load}
cldcml_loaded2 ldcml_loaded2 0 {load}
cldcml_loaded2_n ldcml_loaded2_n 0 {load}
cldcml_loaded3 ldcml_loaded3 0 {load}
cldcml_loaded3_n ldcml_loaded3_n 0 {load}
cldcml_loaded4 ldcml_loaded4 0 {load}
cldcml_loaded4_n ldcml_loaded4_n 0 {load}
cldcml_loaded5 ldcml_loaded5 0 {load}
cldcml_loaded5_n ldcml_loaded5_n 0 {load}

.tran 1p {3*period}

* fourth stage, 20 ps before CLK falls
* A fell in the second phase (Y low), A_N in the third (Y_N low).
.meas tran dcml_buf_1_ratio_zero find par('(v(dcml4_n) - v(dcml4)) / {vdd}') at={2*period - 20p}
.meas tran dcml_buf_1_ratio_one find par('(v(dcml4) - v(dcml4_n)) / {vdd}') at={3*period - 20p}
.meas tran ldcml_buf_1_ratio_zero find par('(v(ldcml4_n) - v(ldcml4)) / {vdd}') at={2*period - 20p}
.meas tran ldcml_buf_1_ratio_one find par('(v(ldcml4) - v(ldcml4_n)) / {vdd}') at={3*period - 20p}
.meas tran dcml_buf_1_loaded_ratio_zero find par('(v(dcml_loaded4_n) - v(dcml_loaded4)) / {vdd}') at={2*period - 20p}
.meas tran dcml_buf_1_loaded_ratio_one find par('(v(dcml_loaded4) - v(dcml_loaded4_n)) / {vdd}') at={3*period - 20p}
.meas tran ldcml_buf_1_loaded_ratio_zero find par('(v(ldcml_loaded4_n) - v(ldcml_loaded4)) / {vdd}') at={2*period - 20p}
.meas tran ldcml_buf_1_loaded_ratio_one find par('(v(ldcml_loaded4) - v(ldcml_loaded4_n)) / {vdd}') at={3*period - 20p}

* worse data value
.meas tran dcml_buf_1_ratio param='min(dcml_buf_1_ratio_zero, dcml_buf_1_ratio_one)'
.meas tran ldcml_buf_1_ratio param='min(ldcml_buf_1_ratio_zero, ldcml_buf_1_ratio_one)'
.meas tran dcml_buf_1_loaded_ratio param='min(dcml_buf_1_loaded_ratio_zero, dcml_buf_1_loaded_ratio_one)'
.meas tran ldcml_buf_1_loaded_ratio param='min(ldcml_buf_1_loaded_ratio_zero, ldcml_buf_1_loaded_ratio_one)'

.end
