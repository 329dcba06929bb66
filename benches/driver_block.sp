jestx driver block through the pass gate into the switch gate

.include spice/output_network.spice

.param freq=2.44e9 period={1/freq} tedge=40p
.param powerdown=0

* POWER LEVEL
* level 0 leaves the main branch and segment off, and the small segment's gate is timed.
.param level=1
vlevel level_flag 0 {level}

* SUPPLIES
vdrv supply_drv 0 {vdd}
rdrv supply_drv vdd_drv 0.1
vclp supply_clp 0 {vdd}
rclp supply_clp vdd_clp 0.1
vref ref 0 {vdd}
vfreq rate 0 {freq}

* RF SOURCE
* Pulse width is set so that the 50% points of the 40 ps ramps are half a period apart.
vrf src 0 pulse(0 1.8 0 {tedge} {tedge} {period/2-tedge} {period})
rrf src rf_in 50

* CONTROLS
vpass pass_src 0 {vdd*(1-powerdown)}
rpass pass_src in_pass 1k
vclamp clamp_src 0 {vdd*powerdown}
rclamp clamp_src in_clamp 1k
vgclamp gclamp_src 0 {vdd*powerdown}
rgclamp gclamp_src gate_clamp 1k
vbias bias_src 0 {vdd*powerdown}
vseg seg_en 0 {vdd*(1-powerdown)*level}
rbias bias_src bias_en_b 1k

* DEVICE UNDER TEST
x1 rf_in drv_in gate gate_small bias_top in_pass in_clamp gate_clamp gate_clamp bias_en_b vdd_clp 0 pd_clamps
* driver_pre has a sense source of its own, so its share of the driver's power is printed
vsense_pre vdd_drv vdd_pre 0
x2 drv_in pre_out vdd_pre 0 driver_pre
x3 pre_out seg_en gate gate_small vdd_drv 0 driver_out

* SWITCH STAGE AS THE LOAD
* The stage runs into its own output network and 50 ohm, so the gate sees the
* Miller charge of a switching drain.
vpa supply_pa 0 {vdd}
rpa supply_pa vdd_pa 0.1
xbias_load bias_top cg 0 cascode_bias
xstage gate gate_small cg drain 0 mid trim switch_stage
xnet drain rf_out vdd_pa 0 output_network
rload rf_out 0 50

.tran 1p {25/freq} 0 2p

.control
set num_threads=1
save v(gate) v(gate_small) v(level_flag) v(src) v(rf_in) v(pre_out) v(ref) v(rate) i(vdrv) i(vsense_pre)

* ACTIVE
run
let switch_gate = v(gate)
if v(level_flag)[0] < 0.5
  let switch_gate = v(gate_small)
end
let period = 1/v(rate)[0]
let tstart = 8*period
let tstop = 24*period

let vsupply = v(ref)[0]
let vhalf = vsupply/2
let vlow = 0.1*vsupply
let vhigh = 0.9*vsupply
let high = 0
let rises = 0
let falls = 0
let levels = 0
let delays = 0
let count = 1
while count <= 16
  meas tran up when switch_gate=$&vhalf rise=$&count td=$&tstart > /dev/null
  meas tran down when switch_gate=$&vhalf fall=1 td=$&up > /dev/null
  let before = up - period/2
  meas tran pre_up when v(pre_out)=$&vhalf rise=1 td=$&before > /dev/null
  let before = pre_up - period/2
  meas tran src_up when v(src)=0.9 rise=1 td=$&before > /dev/null
  let delays = delays + pre_up - src_up
  let high = high + down - up
  let before = up - period/4
  meas tran rise_time trig switch_gate val=$&vlow rise=1 td=$&before targ switch_gate val=$&vhigh rise=1 td=$&before > /dev/null
  meas tran settled_low find switch_gate at=$&before > /dev/null
  let before = down - period/4
  meas tran fall_time trig switch_gate val=$&vhigh fall=1 td=$&before targ switch_gate val=$&vlow fall=1 td=$&before > /dev/null
  meas tran settled_high find switch_gate at=$&before > /dev/null
  let rises = rises + rise_time
  let falls = falls + fall_time
  let levels = levels + settled_high - settled_low
  let count = count + 1
end
let duty_pct = 100*high/(16*period)
let trise_ps = rises/16*1e12
let tfall_ps = falls/16*1e12
let gate_swing_pct = 100*levels/(16*vsupply)
let tpre_ps = delays/16*1e12

meas tran idrv avg i(vdrv) from=$&tstart to=$&tstop > /dev/null
let pdrv_mw = -idrv*vsupply*1e3
meas tran ipre avg i(vsense_pre) from=$&tstart to=$&tstop > /dev/null
let ppre_mw = ipre*vsupply*1e3

let pin = v(rf_in)*(v(src) - v(rf_in))/50
meas tran pin_avg avg pin from=$&tstart to=$&tstop > /dev/null
let pin_uw = pin_avg*1e6
echo "duty_pct = $&duty_pct"
echo "trise_ps = $&trise_ps"
echo "tfall_ps = $&tfall_ps"
echo "gate_swing_pct = $&gate_swing_pct"
echo "pdrv_mw = $&pdrv_mw"
echo "ppre_mw = $&ppre_mw"
echo "pin_uw = $&pin_uw"
echo "tpre_ps = $&tpre_ps"

* POWER-DOWN
alterparam powerdown=1
reset
save v(rate) i(vdrv)
run
let period = 1/v(rate)[0]
let tstart = 8*period
let tstop = 24*period
meas tran ileak avg i(vdrv) from=$&tstart to=$&tstop > /dev/null
let ileak_ua = -ileak*1e6

echo "ileak_ua = $&ileak_ua"
.endc

.end
