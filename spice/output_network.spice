
.subckt output_network drain rf_out vdd vss

* FEED COIL
* Every coil is lumped with Q = 12 at 2.44 GHz, so it carries a series R of 2 pi f L / 12.
* 8 nH with the cascode drain capacitance gave the best PAE; 6 nH switches at zero slope but loses 2 points
Lfeed vdd feed_r 8n
Rfeed feed_r drain 10.22

* SERIES RESONATOR
* loaded Q near 1 at 130 ohm; 8 nH lost 1 dB less than 12.7 nH and still holds h3 under -40 dBc
Lres drain res_r 8n
Rres res_r res_c 10.22
* 0.532 pF, sees vdd plus about 1.6 V of RF
Xcres res_c match sky130_fd_pr__cap_mim_m3_1 w=16.16 l=16.16

* L-MATCH, 130 TO 50 OHM
Lser match ser_r 4.125n
Rser ser_r rf_out 5.27

* SECOND-HARMONIC TRAP
* shunt arm of the L-match: -j102.7 ohm at 2.44 GHz, series resonant at 4.88 GHz
Ltrap match trap_r 2.233n
Rtrap trap_r trap_c 2.85
Xctrap trap_c vss sky130_fd_pr__cap_mim_m3_1 w=15.28 l=15.28

.ends output_network
