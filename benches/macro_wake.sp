jestx macro_wake: the hard macro's extraction wakes under its own sequencer, no RF

* SUPPLIES
* With the stack off and no RF, the feed coil holds the drain at the supply.
vaux vdd_aux 0 {vdd}
vdrv vdd_drv 0 {vdd}
vdrain drain 0 {vdd}
rrf rf_in 0 50

* CLOCK, RESET, ENABLE AND LEVEL
* Ten 32 MHz clock pulses. en rises at 40 ns, between clock edges, at the high level.
vclk clk 0 pulse(0 {vdd} 15.625n 100p 100p 15.525n 31.25n 10)
vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
ven en 0 pwl(0 0 40n 0 40.1n {vdd})
vlevel level 0 {vdd}

* MACRO UNDER TEST
xmacro clk rst_n en level ready rf_in drain vdd_aux vdd_drv 0 jestx_macro

* A fixed step keeps the cost of the flat sequencer known.
.tran 0.25n 330n 0 0.25n

.control
set num_threads=1
save v(vdd_aux) v(ready) v(xmacro.bias_en) v(xmacro.gate_en) v(xmacro.drive_en) v(xmacro.seg_en) v(xmacro.cg)
run

* ENABLE AND READY RISES
let vhalf = v(vdd_aux)[0] / 2
set half = $&vhalf
meas tran t_bias when v(xmacro.bias_en)=$half rise=1 > /dev/null
meas tran t_gate when v(xmacro.gate_en)=$half rise=1 > /dev/null
meas tran t_drive when v(xmacro.drive_en)=$half rise=1 > /dev/null
meas tran t_seg when v(xmacro.seg_en)=$half rise=1 > /dev/null
meas tran t_ready when v(ready)=$half rise=1 > /dev/null
meas tran cg_ready_v find v(xmacro.cg) at=t_ready
meas tran cg_end_v find v(xmacro.cg) at=325n
let t_bias_ns = t_bias * 1e9
let t_gate_ns = t_gate * 1e9
let t_drive_ns = t_drive * 1e9
let t_seg_ns = t_seg * 1e9
let t_ready_ns = t_ready * 1e9
echo "t_bias_ns = $&t_bias_ns"
echo "t_gate_ns = $&t_gate_ns"
echo "t_drive_ns = $&t_drive_ns"
echo "t_seg_ns = $&t_seg_ns"
echo "t_ready_ns = $&t_ready_ns"

* ORDER
* gate_en must follow bias_en, drive_en gate_en, and ready must rise within a
* nanosecond of drive_en, since both are registered on the same clock edge. At the
* high level seg_en is registered with gate_en.
let errors = 0
if t_gate <= t_bias
  let errors = errors + 1
end
if t_drive <= t_gate
  let errors = errors + 1
end
if abs(t_ready - t_drive) > 1e-9
  let errors = errors + 1
end
if abs(t_seg - t_gate) > 1e-9
  let errors = errors + 1
end
echo "order_errors = $&errors"
.endc

.end
