
.subckt pa rf_in rf_out bias_en gate_en drive_en seg_en vdd vdd_drv vdd_aux vss
* vdd feeds the switch stage through the feed coil, vdd_drv the driver, vdd_aux the bias and control

* DRAWN CORE
* The macro's analog cell: driver, stack, bias, clamps, enable inverters and the
* decoupling of vdd_drv and vdd_aux.
xcore rf_in drain bias_en gate_en drive_en seg_en vdd_aux vdd_drv vss gate gate_small cg mid trim drv_in pa_core

* OUTPUT NETWORK, OFF-MACRO
xnet drain rf_out vdd vss output_network

* FEED COIL SUPPLY DECOUPLING, OFF-MACRO
* The feed coil's supply is not a macro pin: its 10 pF is a board capacitor on the
* board side of the coil.
cdec_pa vdd vss 10p

.ends pa
