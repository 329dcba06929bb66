jestx pa_levels: a packet at the high level, then one at the low level, sequencer co-simulated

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

* SEQUENCER CLOCK, RESET, ENABLE AND LEVEL
* The first packet runs from 50 ns to 400 ns, the second from 580 ns to 930 ns, every
* edge between clock edges. level falls at 360 ns, inside the first packet, so the
* sequencer must hold the high level until that packet ends.
vclk clk 0 pulse(0 {vdd} 15.625n 100p 100p 15.525n 31.25n)
vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
ven en 0 pwl(0 0 50n 0 50.1n {vdd} 400n {vdd} 400.1n 0 580n 0 580.1n {vdd} 930n {vdd} 930.1n 0)
vlevel level 0 pwl(0 {vdd} 360n {vdd} 360.1n 0)
xseq clk rst_n en level bias_en gate_en drive_en seg_en ready 0 pa_seq_analog

* AMPLIFIER AND LOAD
xdut rf_in rf_out bias_en gate_en drive_en seg_en vsup vsup vsup 0 pa
rload rf_out 0 50

.control
set num_threads=1
save v(rf_out) v(en) v(seg_en) v(xdut.mid)
tran 4p 1050n 0 4p

* THIN-OXIDE STRESS THROUGH BOTH PACKETS
meas tran vds_peak_v max v(xdut.mid)

* SEG_EN THROUGH THE FIRST PACKET
* It must stay high after level falls, until the first packet is over.
meas tran seg_en_first_v min v(seg_en) from=300n to=400n

* WAVEFORMS FOR THE POST SCRIPT
let vout = v(rf_out)
let ven = v(en)
write pa_levels.raw vout ven
.endc

.end
