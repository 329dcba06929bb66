jestx network_block: small-signal transfer of the output network at f0, 2f0 and 3f0

.include spice/output_network.spice

* NETWORK DRIVEN FROM THE DRAIN
* The drain is driven by a 1 V AC source; vdd is an AC ground.
vsupply vdd 0 {vdd}
vdrain drain 0 dc {vdd} ac 1
xnet drain rf_out vdd 0 output_network
rload rf_out 0 50

.control
set num_threads=1
ac lin 3 2.44e9 7.32e9
let h = mag(v(rf_out))
let h1 = h[0]
let h2 = h[1]
let h3 = h[2]
let gain_f0_db = 20 * log10(h1)
let rej2_db = 20 * log10(h1 / h2)
let rej3_db = 20 * log10(h1 / h3)
let z = -1 / i(vdrain)
let zre = real(z[0])
let zim = imag(z[0])
let pload = h1 * h1 / 100 * 1000
echo "gain_f0_db = $&gain_f0_db"
echo "rej2_db = $&rej2_db"
echo "rej3_db = $&rej3_db"
echo "zdrain_re_ohm = $&zre"
echo "zdrain_im_ohm = $&zim"

* ELEMENT VALUES AT THIS CORNER
* The MIMs follow the corner's capacitor skew. The coils' resistances are their Q-12 losses.
op
let lfeed_nh = @l.xnet.lfeed[inductance] * 1e9
let rfeed_ohm = @r.xnet.rfeed[resistance]
let lres_nh = @l.xnet.lres[inductance] * 1e9
let rres_ohm = @r.xnet.rres[resistance]
let cres_pf = @c.xnet.xcres.c1[capacitance] * 1e12
let lser_nh = @l.xnet.lser[inductance] * 1e9
let rser_ohm = @r.xnet.rser[resistance]
let ltrap_nh = @l.xnet.ltrap[inductance] * 1e9
let rtrap_ohm = @r.xnet.rtrap[resistance]
let ctrap_pf = @c.xnet.xctrap.c1[capacitance] * 1e12
let rload_ohm = @rload[resistance]
echo "lfeed_nh = $&lfeed_nh"
echo "rfeed_ohm = $&rfeed_ohm"
echo "lres_nh = $&lres_nh"
echo "rres_ohm = $&rres_ohm"
echo "cres_pf = $&cres_pf"
echo "lser_nh = $&lser_nh"
echo "rser_ohm = $&rser_ohm"
echo "ltrap_nh = $&ltrap_nh"
echo "rtrap_ohm = $&rtrap_ohm"
echo "ctrap_pf = $&ctrap_pf"
echo "rload_ohm = $&rload_ohm"
.endc

.end
