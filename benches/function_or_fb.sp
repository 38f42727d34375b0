footer-feedback domino function
* cycle 1 and 4 hold (every input low), cycle 2 first path high, cycle 3 last path high

.lib cornerMOSlv.lib ${models}
.include "${netlist}"
.temp ${temperature}
${options}
.param vdd=${vdd}
.param ramp={96.6p/0.6}
.param half={vdd/2}

vsup vdd 0 {vdd}
vclk clk 0 pwl(0 0
+ 1n 0 {1n+ramp} {vdd} 2n {vdd} {2n+ramp} 0
+ 3n 0 {3n+ramp} {vdd} 4n {vdd} {4n+ramp} 0
+ 5n 0 {5n+ramp} {vdd} 6n {vdd} {6n+ramp} 0
+ 7n 0 {7n+ramp} {vdd} 8n {vdd})

* data change only while CLK is low
va0 a0 0 pwl(0 0 2.3n 0 {2.3n+ramp} {vdd} 4.3n {vdd} {4.3n+ramp} 0)
valast alast 0 pwl(0 0 4.3n 0 {4.3n+ramp} {vdd} 6.3n {vdd} {6.3n+ramp} 0)

xdut x clk ${pins} vdd 0 ${cell}
cload x 0 23.4f

.tran 20p 8n 0 100p

* end of precharge
.meas tran x_pre2 find v(x) at=2.98n
.meas tran dyn_pre2 find v(xdut.dyn) at=2.98n
.meas tran x_pre3 find v(x) at=4.98n
.meas tran dyn_pre3 find v(xdut.dyn) at=4.98n
.meas tran x_pre4 find v(x) at=6.98n
.meas tran dyn_pre4 find v(xdut.dyn) at=6.98n

* evaluation with one input high
.meas tran x_eval_a0 find v(x) at=3.98n
.meas tran x_eval_last find v(x) at=5.98n
.meas tran delay_a0 trig v(clk) val={half} rise=1 td=2.5n targ v(x) val={half} rise=1 td=2.5n
.meas tran delay_last trig v(clk) val={half} rise=1 td=4.5n targ v(x) val={half} rise=1 td=4.5n
.meas tran delay_fall trig v(clk) val={half} fall=1 td=3.5n targ v(x) val={half} fall=1 td=3.5n

* evaluation with every input low
.meas tran x_max_hold1 max v(x) from=1n to=2n
.meas tran dyn_min_hold1 min v(xdut.dyn) from=1n to=2n
.meas tran x_max_hold4 max v(x) from=7n to=8n
.meas tran dyn_min_hold4 min v(xdut.dyn) from=7n to=8n

.end
