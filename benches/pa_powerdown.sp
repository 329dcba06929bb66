jestx pa_powerdown: wake, disable by en with rst_n high, clock stopped 6 periods later, leakage with the RF source running and stopped

.include spice/output_network.spice
.include spice/pa_core.spice
.include spice/jestx_macro.spice
.include build/flow/pa_seq.cdl

* TIME BASE
* The step is a fixed fraction of the RF period, and 61 periods at f0 are exactly 25 ns,
* so every window below holds a whole number of periods. At ff_hot, 25 steps a period
* gave 0.419 uA running and 0.306 uA stopped, and 100 steps a period 0.432 and 0.319 uA
* at four times the cost (doc/failures/powerdown_transistor_sequencer.md).
.param f0=2.44e9 period={1/f0} period_steps=25 step={period/period_steps}
.param rf_periods=1525 rf_stop={(rf_periods+0.75)*period}

* WINDOW EDGES
* ngspice puts a time point on each corner of a source. Without one on each window edge,
* meas avg runs on to the next point and takes in part of a period of coupled RF current.
vedges edges 0 pwl(0 0 600n 0 625n 1 650n 1 675n 0)

* SUPPLY
* The sense sources split the supply current into the feed coil and the macro's two supply
* pins. vdd_aux feeds the sequencer as well as the bias header, clamps and enable inverters.
vsupply supply_src 0 {vdd}
rsupply supply_src vsup 0.1
vsense_stage vsup vdd_stage 0
vsense_drv vsup vdd_drv 0
vsense_aux vsup vdd_aux 0

* RF SOURCE, RUNNING FROM T = 0 AND STOPPED AFTER 625 NS
* A pulse source's corners are breakpoints, after each of which ngspice takes a first-order
* step, and the pin currents then moved with the time step. This square wave has tanh edges
* (36 ps from 10% to 90%) and no corners. It is gated off on its low level, after the
* last whole period of the window.
brf rf_drive 0 v=0.9*(1+tanh(4*sin(2*pi*f0*time)))*v(rf_on)
vrf_on rf_on 0 pwl(0 1 {rf_stop} 1 {rf_stop+period/10} 0)
vrf rf_src rf_drive 0
rrf rf_src rf_in 50

* SEQUENCER CLOCK, RESET AND ENABLE
* en rises at 50 ns and falls at 350 ns, at the high level. The clock gives 18 pulses, the last rising
* at 546.875 ns, six periods after en falls, and then stays low.
vclk clk 0 pulse(0 {vdd} 15.625n 100p 100p 15.525n 31.25n 18)
vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
ven en 0 pwl(0 0 50n 0 50.1n {vdd} 350n {vdd} 350.1n 0)
vlevel level 0 {vdd}

* MACRO, OUTPUT NETWORK AND LOAD
* The extracted macro is flat and its inner nets keep pa_core's labels, so the driver
* input and the switch gate are probed as xmacro.drv_in and xmacro.gate.
xmacro clk rst_n en level ready rf_in drain vdd_aux vdd_drv 0 jestx_macro
xnet drain rf_out vdd_stage 0 output_network
cboard vdd_stage 0 10p
rload rf_out 0 50

* The run ends half a step after the last window, since a stop time on the step grid
* can leave a last step too small for ngspice.
.tran {step} {675e-9+step/2} 0 {step}

.control
set num_threads=1
save v(rf_in) i(vrf) v(clk) v(ready) v(xmacro.drv_in) v(xmacro.gate) i(vsense_stage) i(vsense_drv) i(vsense_aux)
run

* STATE AT THE END
meas tran ready_end_v find v(ready) at=670n
meas tran clk_end_v find v(clk) at=670n

* PIN CURRENTS
let idd_all_ua = (i(vsense_stage) + i(vsense_drv) + i(vsense_aux)) * 1e6
let idd_stage = i(vsense_stage) * 1e9
let idd_drv = i(vsense_drv) * 1e9
let idd_aux = i(vsense_aux) * 1e9

* LEAKAGE WITH THE RF SOURCE RUNNING, 61 PERIODS
meas tran idd_ua avg idd_all_ua from=600n to=625n
meas tran idd_stage_na avg idd_stage from=600n to=625n
meas tran idd_drv_na avg idd_drv from=600n to=625n
meas tran idd_aux_na avg idd_aux from=600n to=625n

* LEAKAGE WITH THE RF SOURCE STOPPED, 61 PERIODS AFTER 25 NS OF SETTLING
meas tran idd_stopped_ua avg idd_all_ua from=650n to=675n
meas tran idd_stage_stopped_na avg idd_stage from=650n to=675n
meas tran idd_drv_stopped_na avg idd_drv from=650n to=675n
meas tran idd_aux_stopped_na avg idd_aux from=650n to=675n

* RF SOURCE IN POWER-DOWN
let p_src_uw = -v(rf_in) * i(vrf) * 1e6
let i_src_abs_ua = abs(i(vrf)) * 1e6
meas tran psrc_pd_uw avg p_src_uw from=600n to=625n
meas tran isrc_pd_ua avg i_src_abs_ua from=600n to=625n

* CLAMPED NODES
meas tran vdrv_in_clamped_v max v(xmacro.drv_in) from=575n to=625n
meas tran vgate_clamped_v max v(xmacro.gate) from=575n to=625n
.endc

.end
