
.subckt output_network drain rf_out vdd vss

* FEED COIL
* Every coil is lumped with Q = 12 at 2.44 GHz, so it carries a series R of 2 pi f L / 12.
* 6.15 nH resonates the drawn stack's 0.45 pF so that the drain reaches the cascode's
* knee (about 0.9 V) as the switch turns on at tt
Lfeed vdd feed_r 6.15n
Rfeed feed_r drain 7.86

* SERIES RESONATOR
* loaded Q 0.54 at 150 ohm; 8.6 ohm of excess reactance at f0 delays the drain's fall
Lres drain res_r 5.25n
Rres res_r res_c 6.71
* 0.907 pF, sees vdd plus about 1.6 V of RF
Xcres res_c match sky130_fd_pr__cap_mim_m3_1 w=21.15 l=21.15

* L-MATCH, 150 TO 50 OHM
* 150 ohm at the drain gave the best PAE at ss_hot among loads from 100 to 170 ohm
Lser match ser_r 4.61n
Rser ser_r rf_out 5.89

* SECOND-HARMONIC TRAP
* shunt arm of the L-match: -j106 ohm at 2.44 GHz, series resonant at 1.98 f0
* The MIM corners move the resonance by -5% and +6%. Set 1% under 2f0, the trap rejects
* 2f0 by about 26 dB with low capacitors and 28 dB with high ones.
Ltrap match trap_r 2.368n
Rtrap trap_r trap_c 3.03
Xctrap trap_c vss sky130_fd_pr__cap_mim_m3_1 w=14.99 l=14.99

.ends output_network
