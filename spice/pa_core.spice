
.subckt pa_core rf_in drv_in drv_mid drain gate cg mid trim in_pass in_clamp gate_clamp bias_en_b vdd vdd_drv vss
* vdd feeds the bias header and the clamps, vdd_drv the output half of the driver
* gate, cg, mid and trim are ports only so that benches can probe them on the extracted core

* DRIVER OUTPUT HALF
xdrv_out drv_mid gate vdd_drv vss driver_out

* SWITCH STACK
xstage gate cg drain vss mid trim switch_stage

* CASCODE GATE BIAS
xbias bias_top cg vss cascode_bias

* POWER-DOWN CLAMPS
xclamps rf_in drv_in gate bias_top in_pass in_clamp gate_clamp bias_en_b vdd vss pd_clamps

.ends pa_core
