jestx power-down clamps with the RF source running

.param freq=2.44e9 period={1/freq} tedge=40p

* SUPPLIES
vdrv supply_drv 0 {vdd}
rdrv supply_drv vdd_drv 0.1
vclp supply_clp 0 {vdd}
rclp supply_clp vdd_clp 0.1
vref ref 0 {vdd}
vfreq rate 0 {freq}

* RF SOURCE
vrf src 0 pulse(0 1.8 0 {tedge} {tedge} {period/2-tedge} {period})
rrf src rf_in 50

* CONTROLS IN POWER-DOWN
vpass pass_src 0 0
rpass pass_src in_pass 1k
vclamp clamp_src 0 {vdd}
rclamp clamp_src in_clamp 1k
vgclamp gclamp_src 0 {vdd}
rgclamp gclamp_src gate_clamp 1k
voff off_src 0 {vdd}
roff off_src bias_off 1k
von on_src 0 0
ron on_src bias_on 1k

* INPUT CLAMP WITH THE DRIVER AS ITS LOAD
x1 rf_in drv_in gate gate_small bias_top1 in_pass in_clamp gate_clamp gate_clamp bias_off vdd_clp 0 pd_clamps
x2 drv_in pre_out vdd_drv 0 driver_pre
x3 pre_out 0 gate gate_small vdd_drv 0 driver_out
xstage1 gate gate_small vdd_clp vdd_clp 0 mid1 trim1 switch_stage
rbranch1 bias_top1 0 18k

* GATE CLAMP ALONE, SWITCH DRAIN SWINGING
* The driver is left out so that the clamp alone holds the gate against the drain-gate charge.
x4 idle_in idle_drv gate2 gate2_small bias_top2 in_pass in_clamp gate_clamp gate_clamp bias_on vdd_clp 0 pd_clamps
ridle idle_in 0 1k
* The switch's own drain (mid) is driven through its port.
xstage2 gate2 gate2_small vdd_clp vdd_clp 0 mid2 trim2 switch_stage
vsw2 mid2 0 sin(0.4 0.4 {freq})
ibranch bias_top2 0 100u

* HEADER OFF INTO A GROUNDED BRANCH
x5 idle_in idle_drv3 idle_gate3 idle_gate3_small bias_top3 in_pass in_clamp gate_clamp gate_clamp bias_off vdd_clp 0 pd_clamps
vbranch bias_top3 0 0

.tran 1p {25/freq} 0 2p

.control
set num_threads=1
save v(drv_in) v(gate2) v(bias_top2) v(vdd_clp) v(ref) v(rate) i(vrf) i(vdrv) i(vbranch)

run
let period = 1/v(rate)[0]
let tstart = 8*period
let tstop = 24*period

let drv_in_abs = abs(v(drv_in))
meas tran drv_in_peak max drv_in_abs from=$&tstart to=$&tstop > /dev/null
let vdrv_in_clamped_mv = drv_in_peak*1e3

let isrc = abs(i(vrf))
meas tran isrc_avg avg isrc from=$&tstart to=$&tstop > /dev/null
let isrc_pd_ua = isrc_avg*1e6

meas tran idrv avg i(vdrv) from=$&tstart to=$&tstop > /dev/null
let idrv_pd_ua = -idrv*1e6

let gate_abs = abs(v(gate2))
meas tran gate_peak max gate_abs from=$&tstart to=$&tstop > /dev/null
let vgate_clamped_mv = gate_peak*1e3

let drop = v(vdd_clp) - v(bias_top2)
meas tran drop_avg avg drop from=$&tstart to=$&tstop > /dev/null
let vheader_drop_mv = drop_avg*1e3

meas tran ioff avg i(vbranch) from=$&tstart to=$&tstop > /dev/null
let iheader_off_na = ioff*1e9

echo "vdrv_in_clamped_mv = $&vdrv_in_clamped_mv"
echo "isrc_pd_ua = $&isrc_pd_ua"
echo "idrv_pd_ua = $&idrv_pd_ua"
echo "vgate_clamped_mv = $&vgate_clamped_mv"
echo "vheader_drop_mv = $&vheader_drop_mv"
echo "iheader_off_na = $&iheader_off_na"
.endc

.end
