jestx core_block: stack resistance, drain and mid tables and gate drive of the drawn core

.param freq=2.44e9 period={1/freq} tedge=40p

* SUPPLIES
vpa vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
vref ref 0 {vdd}
vfreq rate 0 {freq}

* CONTROLS
* Every enable high: header on, pass gate open, clamps released. level 1 turns the main
* segment on too (the high level), level 0 leaves only the small one.
.param level=1
ven en 0 {vdd}
vseg seg_en 0 {vdd*level}
vlevel level_flag 0 {level}

* DRIVE
* The RF source of the specification, 1.8 V with 40 ps edges behind 50 ohm, through the
* whole driver. Its dc value holds the gate high for the operating point.
vrf rf_src 0 dc 1.8 pulse(0 1.8 0 {tedge} {tedge} {period/2-tedge} {period})
rrf rf_src rf_in 50

* CORE UNDER TEST
* mid and the gates are held by sources through resistors that stay open until the
* tables of the stack below. At the low level the main gate is left to its clamp.
vdrain drain 0 dc 0.1 ac 1
vmid mid_src 0 dc 1 ac 0
rmid mid_src mid 1e12
vgate gate_src 0 0
rgate gate_src gate 1e12
rgate_small gate_src gate_small 1e12
x1 rf_in drain en en en seg_en vdd vdd_drv 0 gate gate_small cg mid trim drv_in pa_core

.control
set num_threads=1

* STACK ON-RESISTANCE
op
let ron_stack = 0.1 / (-i(vdrain))
let cg_v = v(cg)
let vsupply = v(ref)
let tend = 20/v(rate)
set tend_sim = $&tend
set supply_volts = $&vsupply
echo "ron_stack_ohm = $&ron_stack"
echo "cg_v = $&cg_v"

* DRAIN CAPACITANCE AT VDD, GATE LOW
alter vrf dc = 0
alter vdrain dc = $supply_volts
ac lin 1 2.44e9 2.44e9
let cd = -imag(i(vdrain)) / (2 * pi * 2.44e9) * 1e12
echo "cdrain_pf = $&cd"

* GATE DRIVE
* At the low level the main segment's gate is clamped, so the small one's is timed.
save v(gate) v(gate_small) v(level_flag) v(rf_src) v(ref) v(rate) i(vdrv)
tran 1p $tend_sim 0 1p
let switch_gate = v(gate)
if v(level_flag)[0] < 0.5
  let switch_gate = v(gate_small)
end
let period = 1/v(rate)[0]
let tstart = 8*period
let tstop = 18*period
let vsupply = v(ref)[0]
let vhalf = vsupply/2
let vlow = 0.1*vsupply
let vhigh = 0.9*vsupply
let rises = 0
let falls = 0
let delays = 0
let count = 1
while count <= 10
  meas tran up when switch_gate=$&vhalf rise=$&count td=$&tstart > /dev/null
  meas tran down when switch_gate=$&vhalf fall=1 td=$&up > /dev/null
  let before = up - period
  meas tran src_up when v(rf_src)=0.9 rise=1 td=$&before > /dev/null
  let delays = delays + up - src_up
  let before = up - period/4
  meas tran rise_time trig switch_gate val=$&vlow rise=1 td=$&before targ switch_gate val=$&vhigh rise=1 td=$&before > /dev/null
  let before = down - period/4
  meas tran fall_time trig switch_gate val=$&vhigh fall=1 td=$&before targ switch_gate val=$&vlow fall=1 td=$&before > /dev/null
  let rises = rises + rise_time
  let falls = falls + fall_time
  let count = count + 1
end
let trise_ps = rises/10*1e12
let tfall_ps = falls/10*1e12
let tdelay_ps = delays/10*1e12
meas tran idrv avg i(vdrv) from=$&tstart to=$&tstop > /dev/null
let pdrv_mw = -idrv*vsupply*1e3
echo "trise_ps = $&trise_ps"
echo "tfall_ps = $&tfall_ps"
echo "pdrv_mw = $&pdrv_mw"
echo "tdelay_ps = $&tdelay_ps"

* STACK HELD AT ITS DRAIN, MID AND GATE
* The driver runs into the held gate through 1 mohm, a drop under 0.1 mV.
* The tables below are written for the model, one row a point.
alter vrf dc = 0
alter rmid = 1e-3
alter rgate_small = 1e-3
if v(level_flag)[0] > 0.5
  alter rgate = 1e-3
end
set wr_singlescale
save i(vdrain) i(vmid) v(mid_src) v(gate_src)

* CASCODE CURRENT AGAINST DRAIN AND MID, SWITCH OFF
dc vdrain 0 7 0.1 vmid 0 2 0.04
let icascode = -i(vdrain)
wrdata core_cascode.txt icascode v(mid_src)

* SWITCH CURRENT AGAINST MID AND GATE
* The drain is held at 0 V, so the cascode's reverse current is added back.
alter vdrain dc = 0
dc vmid 0 2 0.04 vgate 0 2.1 0.1
let iswitch = -i(vmid) - i(vdrain)
wrdata core_switch.txt iswitch v(gate_src)

* DRAIN CAPACITANCE, MID AT 1 V, SWITCH OFF
alter vgate dc = 0
alter vmid dc = 1
echo > core_cdrain.txt
foreach volts 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1 1.1 1.2 1.3 1.4 1.5 1.6 1.8 2 2.25 2.5 3 3.5 4 5 6 7
  alter vdrain dc = $volts
  ac lin 1 2.44e9 2.44e9
  let farads = -imag(i(vdrain)) / (2 * pi * 2.44e9)
  echo "$volts $&farads" >> core_cdrain.txt
end

* MID CAPACITANCE, DRAIN AT 3 V, SWITCH OFF
alter vdrain ac = 0
alter vdrain dc = 3
alter vmid ac = 1
echo > core_cmid.txt
foreach volts 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1 1.1 1.2 1.3 1.4 1.6 1.8 2
  alter vmid dc = $volts
  ac lin 1 2.44e9 2.44e9
  let farads = -imag(i(vmid)) / (2 * pi * 2.44e9)
  echo "$volts $&farads" >> core_cmid.txt
end
.endc

.end
