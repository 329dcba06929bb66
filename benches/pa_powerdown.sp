jestx pa_powerdown: wake, disable by en with rst_n high, clock stopped 6 periods later, leakage with the RF source running

.include spice/output_network.spice
.include spice/pa_core.spice
.include spice/pa.spice
.include benches/seq_cosim.inc

.param f0=2.44e9 period={1/f0}

* SUPPLY
* The sense sources split the supply current into the three supply pins.
vsupply supply_src 0 {vdd}
rsupply supply_src vsup 0.1
vsense_stage vsup vdd_stage 0
vsense_drv vsup vdd_drv 0
vsense_aux vsup vdd_aux 0

* RF SOURCE, RUNNING FROM T = 0
vrf rf_src 0 pulse(0 1.8 0 40p 40p {period/2-40p} {period})
rrf rf_src rf_in 50

* SEQUENCER CLOCK, RESET AND ENABLE
* en rises at 50 ns and falls at 350 ns. The clock gives 18 pulses, the last rising
* at 546.875 ns, six periods after en falls, and then stays low.
vclk clk 0 pulse(0 {vdd} 15.625n 100p 100p 15.525n 31.25n 18)
vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
ven en 0 pwl(0 0 50n 0 50.1n {vdd} 350n {vdd} 350.1n 0)
xseq clk rst_n en bias_en gate_en drive_en ready 0 pa_seq_analog

* AMPLIFIER AND LOAD
xdut rf_in rf_out bias_en gate_en drive_en vdd_stage vdd_drv vdd_aux 0 pa
rload rf_out 0 50

.control
set num_threads=1
save v(rf_in) i(vrf) v(clk) v(bias_en) v(xdut.drv_in) v(xdut.gate) i(vsense_stage) i(vsense_drv) i(vsense_aux)
tran 4p 720n 0 4p

* STATE AT THE END
meas tran bias_en_end_v find v(bias_en) at=700n
meas tran clk_end_v find v(clk) at=700n

* LEAKAGE OVER THE LAST 32 RF PERIODS
let idd_all = i(vsense_stage) + i(vsense_drv) + i(vsense_aux)
let idd_stage_na = i(vsense_stage) * 1e9
let idd_drv_na = i(vsense_drv) * 1e9
let idd_aux_na = i(vsense_aux) * 1e9
let idd_all_ua = idd_all * 1e6
meas tran idd_ua avg idd_all_ua from=706.885246n to=720n
meas tran idd_stage_na avg idd_stage_na from=706.885246n to=720n
meas tran idd_drv_na avg idd_drv_na from=706.885246n to=720n
meas tran idd_aux_na avg idd_aux_na from=706.885246n to=720n

* RF SOURCE IN POWER-DOWN
let p_src_uw = -v(rf_in) * i(vrf) * 1e6
let i_src_abs_ua = abs(i(vrf)) * 1e6
meas tran psrc_pd_uw avg p_src_uw from=706.885246n to=720n
meas tran isrc_pd_ua avg i_src_abs_ua from=706.885246n to=720n

* CLAMPED NODES
meas tran vdrv_in_clamped_v max v(xdut.drv_in) from=600n to=720n
meas tran vgate_clamped_v max v(xdut.gate) from=600n to=720n
.endc

.end
