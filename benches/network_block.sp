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
.endc

.end
