* Steady-state record with known tones and supply currents
* Writes pa_steady.raw in the folder it runs in, 40 periods of 2.44 GHz.

* OUTPUT: 1 V fundamental, h2 -30 dBc, h3 -40 dBc, spur at 1.5 f0 -45 dBc
bout out 0 v = sin(2*pi*2.44g*time) + 0.0316228*sin(2*pi*4.88g*time)
+ + 0.01*sin(2*pi*7.32g*time) + 0.00562341*sin(2*pi*3.66g*time)
cout out 0 1p
rload out 0 50

* INPUT: 0 dBm into 50 ohm from a 50 ohm source
vsource src 0 sin(0 0.632456 2.44g)
rsource src in 50
vmin in inx 0
rin inx 0 50

* SUPPLY: 1 ohm of source resistance puts the current ripple on vsup
vdd vdd0 0 1.8
rsup vdd0 sup 1
vmdrv sup ndrv 0
bdrv ndrv 0 i = 2m + 1m*sin(2*pi*4.88g*time)
vmstage sup nstage 0
bstage nstage 0 i = 12m + 8m*sin(2*pi*2.44g*time)
vmbias sup nbias 0
bbias nbias 0 i = 0.4m

.control
set num_threads=1
tran 2p 16.39344262295082n 0 4p
let vout = v(out)
let vin = v(in)
let iin = i(vmin)
let vsup = v(sup)
let idrv = i(vmdrv)
let istage = i(vmstage)
let ibias = i(vmbias)
write pa_steady.raw vout vin iin vsup idrv istage ibias
.endc
.end
