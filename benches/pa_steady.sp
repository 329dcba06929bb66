jestx pa_steady: enables high from the operating point, 20 ns to settle, 32 periods measured

.include spice/output_network.spice
.include spice/pa_core.spice
.include spice/pa.spice

.param f0=2.44e9 period={1/f0}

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
xdut rf_in rf_out vdd_aux vdd_aux vdd_aux vdd_stage vdd_drv vdd_aux 0 pa
rload rf_out 0 50

.control
set num_threads=1
save v(xdut.gate) v(rf_out) v(rf_in) i(vrf) v(vsup) i(vsense_drv) i(vsense_stage) i(vsense_aux)
+ v(xdut.mid) v(xdut.drain) v(xdut.trim) v(xdut.xnet.res_c) v(xdut.xnet.match) v(xdut.xnet.trap_c)
tran 1p 33.196721n 0 2p

* THIN-OXIDE STRESS
meas tran vds_peak_v max v(xdut.mid)

* DRAIN AT SWITCH TURN-ON
* Taken at the last rise of the switch gate through 0.5 V, near the switch threshold.
meas tran t_turn_on when v(xdut.gate)=0.5 rise=last
meas tran vdrain_turn_on_v find v(xdut.drain) at=t_turn_on
meas tran vmid_turn_on_v find v(xdut.mid) at=t_turn_on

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
write pa_steady.raw vout vin iin vsup idrv istage ibias
.endc

.end
