
.subckt pa_core rf_in drain bias_en gate_en drive_en seg_en vdd_aux vdd_drv vss gate gate_small cg mid trim drv_in
* The drawn core: every on-chip part of the amplifier but the sequencer.
* vdd_aux feeds the bias header, the clamps and the enable inverters, vdd_drv the driver.
* seg_en high turns the main switch segment on with the small one (the high level).
* gate, gate_small, cg, mid, trim and drv_in are ports only so that benches can probe them on the extraction.

* DRIVER
xdrv_pre drv_in drv_mid vdd_drv vss driver_pre
xdrv_out drv_mid seg_en gate gate_small vdd_drv vss driver_out

* SWITCH STACK
xstage gate gate_small cg drain vss mid trim switch_stage

* CASCODE GATE BIAS
xbias bias_top cg vss cascode_bias

* POWER-DOWN CLAMPS
xclamps rf_in drv_in gate gate_small bias_top in_pass in_clamp gate_clamp main_clamp bias_en_b vdd_aux vss pd_clamps

* ENABLE INVERTERS
* Each enable is low in reset, so every clamp gate comes up high and the header off.
* seg_en low clamps the main segment's gate, so the low level has its own clamp there.
xinv_drive drive_en vss vss vdd_aux vdd_aux in_clamp sky130_fd_sc_hd__inv_2
xinv_pass in_clamp vss vss vdd_aux vdd_aux in_pass sky130_fd_sc_hd__inv_2
xinv_gate gate_en vss vss vdd_aux vdd_aux gate_clamp sky130_fd_sc_hd__inv_2
xinv_bias bias_en vss vss vdd_aux vdd_aux bias_en_b sky130_fd_sc_hd__inv_2
xinv_seg seg_en vss vss vdd_aux vdd_aux main_clamp sky130_fd_sc_hd__inv_2

* DRIVER SUPPLY DECOUPLING, 10 PF
* The driver draws 7.7 mW from vdd_drv as 2.44 GHz current pulses of up to about 40 mA.
* 10 pF is 6.5 ohm at f0, under a 1 nH bond's 15 ohm, so the pulses close inside the macro
* and the bond carries their mean. Thin-oxide gate capacitance, 8 fF/um2, is a fifth of
* the area of MIM. Each device is the widest of one model bin (W at most 100 um at
* L 2.5): 2.0 pF. Its 20 um fingers, contacted on both sides, leave about 0.9 ohm of
* channel for the five devices together, under a tenth of 6.5 ohm.
xdec_drv1 vss vdd_drv vss vss sky130_fd_pr__nfet_01v8 w=100 l=2.5 nf=5
xdec_drv2 vss vdd_drv vss vss sky130_fd_pr__nfet_01v8 w=100 l=2.5 nf=5
xdec_drv3 vss vdd_drv vss vss sky130_fd_pr__nfet_01v8 w=100 l=2.5 nf=5
xdec_drv4 vss vdd_drv vss vss sky130_fd_pr__nfet_01v8 w=100 l=2.5 nf=5
xdec_drv5 vss vdd_drv vss vss sky130_fd_pr__nfet_01v8 w=100 l=2.5 nf=5

* CONTROL SUPPLY DECOUPLING, 10 PF
* vdd_aux carries no RF current of its own, but the pass gate, the clamps and the bias
* header all couple the 2.44 GHz swing onto it, and its enable inverters switch the
* clamps at wake-up. The same five devices hold it within a few mV behind a 1 nH bond.
xdec_aux1 vss vdd_aux vss vss sky130_fd_pr__nfet_01v8 w=100 l=2.5 nf=5
xdec_aux2 vss vdd_aux vss vss sky130_fd_pr__nfet_01v8 w=100 l=2.5 nf=5
xdec_aux3 vss vdd_aux vss vss sky130_fd_pr__nfet_01v8 w=100 l=2.5 nf=5
xdec_aux4 vss vdd_aux vss vss sky130_fd_pr__nfet_01v8 w=100 l=2.5 nf=5
xdec_aux5 vss vdd_aux vss vss sky130_fd_pr__nfet_01v8 w=100 l=2.5 nf=5

.ends pa_core
