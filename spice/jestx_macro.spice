.subckt jestx_macro clk rst_n en level ready rf_in drain vdd_aux vdd_drv vss
* The hard macro: the drawn core and the routed sequencer, which runs from vdd_aux.

* SEQUENCER
xseq bias_en clk drive_en en gate_en level ready rst_n seg_en vss vdd_aux pa_seq

* CORE
xcore rf_in drain bias_en gate_en drive_en seg_en vdd_aux vdd_drv vss gate gate_small cg mid trim drv_in pa_core

.ends jestx_macro
