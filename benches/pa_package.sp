jestx pa_package: pa_steady's measurement with the package's bonds on every supply and ground pin of the macro

.include spice/output_network.spice
.include spice/pa_core.spice

.param f0=2.44e9 period={1/f0}

* PACKAGE
* Each bond is 1 nH and 0.1 ohm, one on each pin as drawn: three vss pins, one vdd_drv,
* one vdd_aux and rf_in. Mutual inductance between neighbouring bonds is not modelled.
* The drain's bond is taken as the first part of the feed coil and resonator, which
* both land on the drain pad, so it is not added again.
.param lbond=1n rbond=0.1

* BOARD SUPPLY
* The sense sources split the board's supply current into the feed coil and the two
* supply bonds, so the bonds' losses count against PAE.
vsupply supply_src 0 {vdd}
rsupply supply_src vsup 0.1
vsense_stage vsup vdd_stage 0
vsense_drv vsup drv_board 0
vsense_aux vsup aux_board 0
cboard vdd_stage 0 10p

* BONDS
lbond_drv drv_board drv_bond {lbond}
rbond_drv drv_bond vdd_drv {rbond}
lbond_aux aux_board aux_bond {lbond}
rbond_aux aux_bond vdd_aux {rbond}
lbond_vss1 vss vss_bond1 {lbond}
rbond_vss1 vss_bond1 0 {rbond}
lbond_vss2 vss vss_bond2 {lbond}
rbond_vss2 vss_bond2 0 {rbond}
lbond_vss3 vss vss_bond3 {lbond}
rbond_vss3 vss_bond3 0 {rbond}
lbond_rf rf_pad rf_bond {lbond}
rbond_rf rf_bond rf_in {rbond}

* RF SOURCE, RETURNED TO THE BOARD
vrf rf_src 0 pulse(0 1.8 0 40p 40p {period/2-40p} {period})
rrf rf_src rf_pad 50

* MACRO, ENABLES HIGH
xcore rf_in drain vdd_aux vdd_aux vdd_aux vdd_aux vdd_aux vdd_drv vss gate gate_small cg mid trim drv_in pa_core

* OUTPUT NETWORK AND LOAD ON THE BOARD
xnet drain rf_out vdd_stage 0 output_network
rload rf_out 0 50

.control
set num_threads=1
save v(rf_out) v(rf_pad) i(vrf) v(vsup) i(vsense_drv) i(vsense_stage) i(vsense_aux)
+ v(vss) v(mid) v(gate) v(vdd_drv) v(vdd_aux)
* As pa_steady, the last 32 periods measured once the cascode gate has settled. The run
* stops 5 ps short of the source's 120th edge: a last step of a few attoseconds between that
* breakpoint and the stop time aborts the run with the bonds in place.
tran 1p 49.175n 0 2p
let window_start = 36.065574e-9

* GROUND BOUNCE AND THIN-OXIDE STRESS FROM THE MACRO'S OWN VSS
let vds = v(mid) - v(vss)
meas tran vds_peak_v max vds from=$&window_start
meas tran vss_max max v(vss) from=$&window_start > /dev/null
meas tran vss_min min v(vss) from=$&window_start > /dev/null
let bounce = vss_max - vss_min
echo "ground_bounce_v = $&bounce"
let vdrv_local = v(vdd_drv) - v(vss)
meas tran vdd_drv_min_v min vdrv_local from=$&window_start

* WAVEFORMS FOR THE POST SCRIPT
let vout = v(rf_out)
let vin = v(rf_pad)
let iin = -i(vrf)
let vsup = v(vsup)
let idrv = i(vsense_drv)
let istage = i(vsense_stage)
let ibias = i(vsense_aux)
write pa_package.raw vout vin iin vsup idrv istage ibias
.endc

.end
