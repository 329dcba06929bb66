* Wake-up record with a known envelope
* Writes pa_wakeup.raw in the folder it runs in. en crosses half of 1.8 V at
* 10.5 ns and 71.5 ns. The envelope rises from 15 ns with a 5 ns time
* constant and decays from 73 ns with a 2 ns time constant.

vena en 0 pulse(0 1.8 10n 1n 1n 60n 1)
bout out 0 v = (time > 15n ? 1 - exp(-(time - 15n)/5n) : 0)
+ * (time > 73n ? exp(-(time - 73n)/2n) : 1) * sin(2*pi*2.44g*time)
cout out 0 1p
rload out 0 50

.control
set num_threads=1
tran 2p 100n 0 4p
let vout = v(out)
let ven = v(en)
write pa_wakeup.raw vout ven
.endc
.end
