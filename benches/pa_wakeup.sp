jestx pa_wakeup: sequencer co-simulated, RF source running from t = 0, enable, steady state, disable

.include spice/output_network.spice
.include spice/pa_core.spice
.include spice/pa.spice
.include benches/seq_cosim.inc

.param f0=2.44e9 period={1/f0}

* SUPPLY
vsupply supply_src 0 {vdd}
rsupply supply_src vsup 0.1

* RF SOURCE, RUNNING FROM T = 0
vrf rf_src 0 pulse(0 1.8 0 40p 40p {period/2-40p} {period})
rrf rf_src rf_in 50

* SEQUENCER CLOCK, RESET AND ENABLE
* en rises at 50 ns and falls at 520 ns, both between clock edges. The level is high.
vclk clk 0 pulse(0 {vdd} 15.625n 100p 100p 15.525n 31.25n)
vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
ven en 0 pwl(0 0 50n 0 50.1n {vdd} 520n {vdd} 520.1n 0)
vlevel level 0 {vdd}
xseq clk rst_n en level bias_en gate_en drive_en seg_en ready 0 pa_seq_analog

* AMPLIFIER AND LOAD
xdut rf_in rf_out bias_en gate_en drive_en seg_en vsup vsup vsup 0 pa
rload rf_out 0 50

.control
set num_threads=1
save v(rf_out) v(en) v(bias_en) v(gate_en) v(drive_en) v(xdut.drv_in) v(xdut.mid) v(xdut.cg)
tran 4p 720n 0 4p

* THIN-OXIDE STRESS AND CLAMPED INPUT
meas tran vds_peak_v max v(xdut.mid)
meas tran t_drive when v(drive_en)=0.9 rise=1
meas tran vdrv_in_clamped_v max v(xdut.drv_in) from=5n to=t_drive
meas tran cg_final_v avg v(xdut.cg) from=480n to=500n

* WAVEFORMS FOR THE POST SCRIPT
let vout = v(rf_out)
let ven = v(en)
write pa_wakeup.raw vout ven v(bias_en) v(gate_en) v(drive_en)
.endc

.end
