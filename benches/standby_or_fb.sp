footer-feedback domino OR standby current

.lib cornerMOSlv.lib ${models}
.include "${netlist}"
.temp ${temperature}
${options}

* one copy of the cell per input state, each on its own supply
vlow vdd_low 0 ${vdd}
va0 vdd_a0 0 ${vdd}
vall vdd_all 0 ${vdd}
vhigh high 0 ${vdd}

xlow x_low 0 ${pins_low} vdd_low 0 ${cell}
xa0 x_a0 0 ${pins_a0} vdd_a0 0 ${cell}
xall x_all 0 ${pins_all} vdd_all 0 ${cell}

.control
op
let standby_low = -i(vlow)
let standby_a0 = -i(va0)
let standby_all = -i(vall)
print standby_low standby_a0 standby_all
.endc

.end
