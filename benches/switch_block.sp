jestx switch_block: on-resistance and drain capacitance of the switch stack

* STACK UNDER TEST
* cg comes from the real bias cell fed straight from the supply.
vsupply vsup 0 {vdd}
xbias vsup cg 0 cascode_bias
vgate gate 0 {vdd}
vdrain drain 0 0.1
xstage gate_main gate cg drain 0 mid trim switch_stage

* POWER LEVEL
* level 0 holds the main segment's gate at 0, so the small segment is measured alone.
.param level=1
egate gate_main 0 gate 0 {level}

* OFF STACK FOR THE DRAIN CAPACITANCE
voff gate_off 0 0
vdrain_off drain_off 0 dc {vdd} ac 1
xstage_off gate_off gate_off cg drain_off 0 mid_off trim_off switch_stage

.control
set num_threads=1
op
let istack = -i(vdrain)
let ron_stack = 0.1 / istack
let ron_switch = v(mid) / istack
let ron_cascode = (0.1 - v(mid)) / istack
let cg_v = v(cg)
let vtop = v(vsup)
set gate_top = $&vtop
echo "ron_stack_ohm = $&ron_stack"
echo "ron_switch_ohm = $&ron_switch"
echo "ron_cascode_ohm = $&ron_cascode"
echo "cg_v = $&cg_v"

ac lin 1 2.44e9 2.44e9
let cd = -imag(i(vdrain_off)) / (2 * pi * 2.44e9) * 1e12
echo "cdrain_pf = $&cd"
alter vdrain_off dc = 3.6
ac lin 1 2.44e9 2.44e9
let cd2 = -imag(i(vdrain_off)) / (2 * pi * 2.44e9) * 1e12
echo "cdrain_3v6_pf = $&cd2"

* STACK CONDUCTANCE AGAINST GATE VOLTAGE
* Written to switch_gate.txt for the model, which scales it to the drawn core's on-resistance.
dc vgate 0 $gate_top 0.02
let gstack = -i(vdrain) / 0.1
wrdata switch_gate.txt gstack
.endc

.end
