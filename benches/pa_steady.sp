jestx pa_steady: enables high from the operating point, 88 periods to settle, 32 periods measured

.include spice/output_network.spice
.include spice/pa_core.spice
.include spice/pa.spice

.param f0=2.44e9 period={1/f0}

* POWER LEVEL
* level 1 is the high level, both switch segments; level 0 leaves the main segment off.
.param level=1

* SUPPLY
* One 0.1 ohm source; the sense sources split its current into the three supply pins.
vsupply supply_src 0 {vdd}
rsupply supply_src vsup 0.1
vsense_stage vsup vdd_stage 0
vsense_drv vsup vdd_drv 0
vsense_aux vsup vdd_aux 0

* RF SOURCE
vrf rf_src 0 pulse(0 1.8 0 40p 40p {period/2-40p} {period})
rrf rf_src rf_in 50

* AMPLIFIER AND LOAD
eseg seg_en 0 vdd_aux 0 {level}
vlevel level_flag 0 {level}
xdut rf_in rf_out vdd_aux vdd_aux vdd_aux seg_en vdd_stage vdd_drv vdd_aux 0 pa
rload rf_out 0 50

.control
set num_threads=1
save v(xdut.gate) v(xdut.gate_small) v(level_flag) v(rf_out) v(rf_in) i(vrf) v(vsup) i(vsense_drv) i(vsense_stage) i(vsense_aux)
+ v(xdut.mid) v(xdut.drain) v(xdut.trim) v(xdut.xnet.res_c) v(xdut.xnet.match) v(xdut.xnet.trap_c)
+ i(l.xdut.xnet.lfeed) i(l.xdut.xnet.lres)
+ @r.xdut.xnet.rfeed[p] @r.xdut.xnet.rres[p] @r.xdut.xnet.rser[p] @r.xdut.xnet.rtrap[p]
* 120 periods of 2.44 GHz. The cascode gate settles with a time constant near 25 ns
* after the RF starts, so the last 32 periods begin at 88 periods (36.065574 ns).
* The run stops 5 ps short of the source's 120th edge: a last step of a few attoseconds
* between that breakpoint and the stop time can abort it.
tran 1p 49.175n 0 2p
let window_start = 36.065574e-9
let last_period = 48.770492e-9
let f0 = 2.44e9

* THIN-OXIDE STRESS, SETTLED
meas tran vds_peak_v max v(xdut.mid) from=$&window_start

* STAGE POWER OVER THE WINDOW
let pstage = v(vsup) * i(vsense_stage)
meas tran pstage_avg avg pstage from=$&window_start > /dev/null
meas tran vsup_avg avg v(vsup) from=$&window_start > /dev/null

* DRAIN AT SWITCH TURN-ON
* Taken at the last rise of the switch gate through 0.5 V, near the switch threshold.
* The slope ratio is the drain's slope there over its steepest fall: 0 is zero slope.
* At the low level the main segment's gate is clamped, so the small one's is taken.
let switch_gate = v(xdut.gate)
if v(level_flag)[0] < 0.5
  let switch_gate = v(xdut.gate_small)
end
meas tran t_turn_on when switch_gate=0.5 rise=last > /dev/null
meas tran vdrain_turn_on_v find v(xdut.drain) at=t_turn_on
meas tran vmid_turn_on_v find v(xdut.mid) at=t_turn_on
let dvdrain = deriv(v(xdut.drain))
meas tran slope_turn_on find dvdrain at=t_turn_on > /dev/null
meas tran slope_fall min dvdrain from=$&last_period > /dev/null
let turn_on_slope = slope_turn_on / slope_fall
echo "turn_on_slope = $&turn_on_slope"

* STACK CAPACITANCE AND TURN-ON LOSS
* While the switch is off, the current that the feed coil and resonator leave at the
* drain charges the stack alone, so C = i / (dv/dt). It is read on the drain's fall
* through vdd in the off half-period before turn-on, or just above the turn-on voltage
* where the switch turns on higher than vdd.
let level = vsup_avg
if vdrain_turn_on_v > vsup_avg - 0.05
  let level = vdrain_turn_on_v + 0.1
end
let istack = i(l.xdut.xnet.lfeed) - i(l.xdut.xnet.lres)
let off_start = t_turn_on - 0.5 / f0
meas tran t_level when v(xdut.drain)=$&level fall=1 td=$&off_start > /dev/null
meas tran istack_level find istack at=t_level > /dev/null
meas tran slope_level find dvdrain at=t_level > /dev/null
let cstack_pf = 1e12 * istack_level / slope_level
let turn_on_mw = 0.5 * cstack_pf * 1e-12 * vdrain_turn_on_v^2 * f0 * 1e3
let turn_on_pct = 100 * turn_on_mw / (1e3 * pstage_avg)
echo "cstack_pf = $&cstack_pf"
echo "turn_on_mw = $&turn_on_mw"
echo "turn_on_pct = $&turn_on_pct"

* COIL LOSSES
meas tran loss_feed avg @r.xdut.xnet.rfeed[p] from=$&window_start > /dev/null
meas tran loss_res avg @r.xdut.xnet.rres[p] from=$&window_start > /dev/null
meas tran loss_ser avg @r.xdut.xnet.rser[p] from=$&window_start > /dev/null
meas tran loss_trap avg @r.xdut.xnet.rtrap[p] from=$&window_start > /dev/null
let feed_mw = 1e3 * loss_feed
let res_mw = 1e3 * loss_res
let ser_mw = 1e3 * loss_ser
let trap_mw = 1e3 * loss_trap
echo "ploss_feed_mw = $&feed_mw"
echo "ploss_res_mw = $&res_mw"
echo "ploss_ser_mw = $&ser_mw"
echo "ploss_trap_mw = $&trap_mw"

* MIM STRESS
let v_trim_top = abs(v(xdut.drain) - v(xdut.trim))
let v_trim_bottom = abs(v(xdut.trim))
let v_res = abs(v(xdut.xnet.res_c) - v(xdut.xnet.match))
let v_trap = abs(v(xdut.xnet.trap_c))
let mim_a = vecmax(v_trim_top)
let mim_b = vecmax(v_trim_bottom)
let mim_c = vecmax(v_res)
let mim_d = vecmax(v_trap)
let mim_ab = (mim_a + mim_b + abs(mim_a - mim_b)) / 2
let mim_cd = (mim_c + mim_d + abs(mim_c - mim_d)) / 2
let mim = (mim_ab + mim_cd + abs(mim_ab - mim_cd)) / 2
echo "mim_peak_v = $&mim"

* WAVEFORMS FOR THE POST SCRIPT
let vout = v(rf_out)
let vin = v(rf_in)
let iin = -i(vrf)
let vsup = v(vsup)
let idrv = i(vsense_drv)
let istage = i(vsense_stage)
let ibias = i(vsense_aux)
write pa_steady.raw vout vin iin vsup idrv istage ibias v(xdut.drain) v(xdut.gate)
.endc

.end
