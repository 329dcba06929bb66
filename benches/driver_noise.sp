jestx driver_noise: noise of the driver at its first inverter's switching threshold, and its input edge

.param freq=2.44e9 period={1/freq} tedge=40p

* SUPPLIES
vdd vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}

* RF SOURCE
* Its dc value is set to the threshold before .noise. The pulse is used by the transient alone.
vin src 0 dc 0 ac 1 pulse(0 1.8 0 {tedge} {tedge} {period/2-tedge} {period})
rsrc src rf_in 50

* CONTROLS
* Pass gate on, clamps released. The bias header is off, so the cascode is off: a fully-on
* g5v0d10v5 device gives negative thermal noise in the kit's model.
ven en 0 {vdd}
vbias bias_en 0 0
vdrain drain 0 {vdd}

* CORE, ITS DRIVER TAKING THE SOURCE
xcore rf_in drain bias_en en en en vdd vdd_drv 0 gate gate_small cg mid trim drv_in pa_core

* POLY RESISTOR NOISE CHECK
* res_high_po carries the bias reference. Its noise is compared with 4kTR.
ipoly 0 poly dc 1u ac 1
xpoly poly 0 0 sky130_fd_pr__res_high_po w=1 l=10

.control
set num_threads=1
op

* FIRST INVERTER'S THRESHOLD
* driver_pre's inner node is named apart in the schematic and the extraction, so the
* threshold is taken where its output, drv_mid, crosses half the supply. The second
* stage's gain puts that within millivolts of the first stage's own threshold.
let vtop = v(vdd)
set sweep_top = $&vtop
dc vin 0 $sweep_top 1m
let difference = v(xcore.drv_mid) - v(vdd_drv) / 2
meas dc vsrc_th find v(src) when difference=0
meas dc vth_v find v(drv_in) when difference=0
set source_th = $&vsrc_th
set threshold = $&vth_v

* NOISE AT THE THRESHOLD
* Input-referred at the source, so the 50 ohm source's own noise is in it.
alter vin dc = $source_th
op
let vmid_th_v = v(xcore.drv_mid)
echo "vmid_th_v = $&vmid_th_v"
noise v(xcore.drv_mid) vin lin 1 20e6 20e6
let input_nv = inoise_spectrum * 1e9
echo "input_noise_nv = $&input_nv"

* POLY RESISTOR
op
let rpoly_ohm = v(poly) / 1e-6
echo "rpoly_ohm = $&rpoly_ohm"
noise v(poly) ipoly lin 1 20e6 20e6
let poly_nv = onoise_spectrum * 1e9
echo "poly_noise_nv = $&poly_nv"

* INPUT EDGE AT THE THRESHOLD
alter vin dc = 0
tran 0.5p 3.2786885n 0 0.5p
let after = 6 / 2.44e9
let slope = deriv(v(drv_in))
meas tran t_cross when v(drv_in)=$threshold rise=1 td=$&after
meas tran edge_slope find slope at=t_cross
let slope_v_ns = edge_slope * 1e-9
echo "edge_slope_v_ns = $&slope_v_ns"
.endc

.end
