jestx pa_powerup: every supply ramped from 0 in 1 us with the RF source running, sequencer held in reset

.include spice/output_network.spice
.include spice/pa_core.spice
.include spice/pa.spice
.include build/flow/pa_seq.cdl

* TIME BASE
* As in pa_powerdown, the step is a 25th of the RF period and a window is 61 periods (25 ns).
* The run holds the full supply for 100 ns after the ramp and stops half a step later.
.param f0=2.44e9 period={1/f0} period_steps=25 step={period/period_steps}
.param ramp=1u window=25n

* WINDOW EDGES
* A time point on every window edge, so that each average takes in whole periods alone.
vedges edges 0 pulse(0 1 0 10p 10p {window/2-10p} {window})

* SUPPLY RAMP
* One ramp feeds the three pins of pa and the sequencer, each through its own sense source.
vsupply supply_src 0 pwl(0 0 {ramp} {vdd})
rsupply supply_src vsup 0.1
vsense_stage vsup vdd_stage 0
vsense_drv vsup vdd_drv 0
vsense_aux vsup vdd_aux 0
vsense_seq vsup vdd_seq 0

* RF SOURCE, RUNNING FROM T = 0
* The source is powered from the board's own 1.8 V, so its level does not follow the ramp.
* Tanh edges, as in pa_powerdown, keep ngspice from restarting at a corner on every edge.
brf rf_drive 0 v=0.9*(1+tanh(4*sin(2*pi*f0*time)))
vrf rf_src rf_drive 0
rrf rf_src rf_in 50

* SEQUENCER HELD IN RESET
* The clock is stopped low, rst_n and en are held low, level high.
vclk clk 0 0
vrst rst_n 0 0
ven en 0 0
vlevel level 0 pwl(0 0 {ramp} {vdd})

* ROUTED SEQUENCER
xseq bias_en clk drive_en en gate_en level ready rst_n seg_en 0 vdd_seq pa_seq

* AMPLIFIER AND LOAD
xdut rf_in rf_out bias_en gate_en drive_en seg_en vdd_stage vdd_drv vdd_aux 0 pa
rload rf_out 0 50

.tran {step} {ramp+4*window+step/2} 0 {step}

.control
set num_threads=1
save v(vsup) v(xdut.gate) v(xdut.mid) v(xdut.drv_in) i(vsense_stage) i(vsense_drv) i(vsense_aux) i(vsense_seq)
run

* PIN CURRENTS
let i_all = (i(vsense_stage) + i(vsense_drv) + i(vsense_aux) + i(vsense_seq)) * 1e6
let i_stage = i(vsense_stage) * 1e6
let i_drv = i(vsense_drv) * 1e6
let i_aux = i(vsense_aux) * 1e6
let i_seq = i(vsense_seq) * 1e6

* PEAK OF THE WINDOW AVERAGES
* Each pin's peak is taken on its own, so the total's peak is not their sum. A pin
* that the RF source drives through a junction returns current, which ireturn_ua holds.
let ipeak_ua = 0
let ireturn_ua = 0
let ipeak_stage_ua = 0
let ipeak_drv_ua = 0
let ipeak_aux_ua = 0
let ipeak_seq_ua = 0
let tpeak_ns = 0
* 44 windows of 25 ns cover the ramp and the 100 ns after it.
let count = 0
while count < 44
  let t_from = count * 25e-9
  let t_to = t_from + 25e-9
  meas tran w_all avg i_all from=$&t_from to=$&t_to > /dev/null
  meas tran w_stage avg i_stage from=$&t_from to=$&t_to > /dev/null
  meas tran w_drv avg i_drv from=$&t_from to=$&t_to > /dev/null
  meas tran w_aux avg i_aux from=$&t_from to=$&t_to > /dev/null
  meas tran w_seq avg i_seq from=$&t_from to=$&t_to > /dev/null
  if w_all > ipeak_ua
    let ipeak_ua = w_all
    let tpeak_ns = (t_from + t_to) / 2 * 1e9
  end
  if w_stage > ipeak_stage_ua
    let ipeak_stage_ua = w_stage
  end
  if w_drv > ipeak_drv_ua
    let ipeak_drv_ua = w_drv
  end
  if w_aux > ipeak_aux_ua
    let ipeak_aux_ua = w_aux
  end
  if w_seq > ipeak_seq_ua
    let ipeak_seq_ua = w_seq
  end
  let w_low = w_stage
  if w_drv < w_low
    let w_low = w_drv
  end
  if w_aux < w_low
    let w_low = w_aux
  end
  if w_seq < w_low
    let w_low = w_seq
  end
  if -w_low > ireturn_ua
    let ireturn_ua = -w_low
  end
  let count = count + 1
end
let tpeak = tpeak_ns * 1e-9
meas tran vsup_at_peak_v find v(vsup) at=$&tpeak > /dev/null

* SETTLED, LAST WINDOW AT THE FULL SUPPLY
meas tran iend_ua avg i_all from=$&t_from to=$&t_to > /dev/null
meas tran iend_stage_ua avg i_stage from=$&t_from to=$&t_to > /dev/null
meas tran iend_drv_ua avg i_drv from=$&t_from to=$&t_to > /dev/null
meas tran iend_aux_ua avg i_aux from=$&t_from to=$&t_to > /dev/null
meas tran iend_seq_ua avg i_seq from=$&t_from to=$&t_to > /dev/null

* CLAMPED NODES
meas tran vdrv_in_peak_v max v(xdut.drv_in)
meas tran vgate_peak_v max v(xdut.gate)
meas tran vmid_peak_v max v(xdut.mid)

echo "ipeak_ua = $&ipeak_ua"
echo "ipeak_stage_ua = $&ipeak_stage_ua"
echo "ipeak_drv_ua = $&ipeak_drv_ua"
echo "ipeak_aux_ua = $&ipeak_aux_ua"
echo "ipeak_seq_ua = $&ipeak_seq_ua"
echo "ireturn_ua = $&ireturn_ua"
echo "tpeak_ns = $&tpeak_ns"
echo "vsup_at_peak_v = $&vsup_at_peak_v"
echo "iend_ua = $&iend_ua"
echo "iend_stage_ua = $&iend_stage_ua"
echo "iend_drv_ua = $&iend_drv_ua"
echo "iend_aux_ua = $&iend_aux_ua"
echo "iend_seq_ua = $&iend_seq_ua"
.endc

.end
