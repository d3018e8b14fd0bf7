* ibcel evaluate delay of each current-mode cell at 2 fF

.param edge = 30p
.param load = 2f
.param rise = 200p

* supplies, clock and a legal input: A low, so Y falls in evaluate
vdd vdd 0 {vdd}
vbias vbias 0 {vbias}
vclk clk 0 pwl(0 0 {rise} 0 {rise + edge} {vdd})
va a 0 0
va_n a_n 0 {vdd}

xdcml a a_n clk vbias dcml dcml_n vdd 0 dcml_buf_1
xldcml a a_n clk vbias ldcml ldcml_n vdd 0 ldcml_buf_1
cdcml dcml 0 {load}
cdcml_n dcml_n 0 {load}
cldcml ldcml 0 {load}
cldcml_n ldcml_n 0 {load}

.tran 1p 1.5n

* CLK rising at 50 % to Y falling at 50 %
.meas tran dcml_buf_1_evaluate trig v(clk) val={vdd/2} rise=1 targ v(dcml) val={vdd/2} fall=1
.meas tran ldcml_buf_1_evaluate trig v(clk) val={vdd/2} rise=1 targ v(ldcml) val={vdd/2} fall=1
.meas tran dcml_buf_1_evaluate_ps param='dcml_buf_1_evaluate * 1e12'
.meas tran ldcml_buf_1_evaluate_ps param='ldcml_buf_1_evaluate * 1e12'
