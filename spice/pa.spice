
.subckt pa rf_in rf_out bias_en gate_en drive_en vdd vdd_drv vdd_aux vss
* vdd feeds the switch stage through the feed coil, vdd_drv the driver, vdd_aux the bias and control

* DRIVER INPUT HALF
xdrv_pre drv_in drv_mid vdd_drv vss driver_pre

* DRAWN CORE
xcore rf_in drv_in drv_mid drain gate cg mid trim in_pass in_clamp gate_clamp bias_en_b vdd_aux vdd_drv vss pa_core

* OUTPUT NETWORK
xnet drain rf_out vdd vss output_network

* ENABLE INVERTERS
* Each enable is low in reset, so every clamp gate comes up high and the header off.
xinv_drive drive_en vss vss vdd_aux vdd_aux in_clamp sky130_fd_sc_hd__inv_2
xinv_pass in_clamp vss vss vdd_aux vdd_aux in_pass sky130_fd_sc_hd__inv_2
xinv_gate gate_en vss vss vdd_aux vdd_aux gate_clamp sky130_fd_sc_hd__inv_2
xinv_bias bias_en vss vss vdd_aux vdd_aux bias_en_b sky130_fd_sc_hd__inv_2

* SUPPLY DECOUPLING
* 10 pF on each supply, four 2.5 pF MIM plates apiece
xdec_drv1 vdd_drv vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xdec_drv2 vdd_drv vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xdec_drv3 vdd_drv vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xdec_drv4 vdd_drv vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xdec_pa1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xdec_pa2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xdec_pa3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xdec_pa4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

.ends pa
