# Low level outside its rows at the crossings

## What failed
The first crossing run on the segmented core (`make crossings` on commit 905ce3f) found three misses at the low level, on the extracted core:

| Crossing | Figure | Limit |
|---|---|---|
| x_ss_cold_rclow | h2 at level 0, -24.36 dBc | at most -25 dBc |
| x_ff_cold_highv | output at level 0, 8.29 dBm | 2 to 7 dBm |
| x_ff_cold_highv | step between the levels, 3.96 dB (pa_levels) | at least 4 dB |

Every row held at the four CI corners, and every row of the high level held at the crossings.

## Cause
Low capacitors move the second-harmonic trap 6% above 2f0, so network_block rejected 2f0 by 24.4 dB with them, against 36.8 dB at tt and 28.9 dB with high ones. At the low level the drain follows the small gate's pulse more closely than at the high level, and the pulse is long at the slow corners (57.6% at x_ss_cold_rclow, on the schematic), so h2 rose past the row there.

The low level is set by the 50 um segment, which saturates over much of its on-time. Its current spreads over the crossings far more than the high level does. A DC run of one nfet_01v8 with its gate at the supply and 0.8 V on its drain gives 5.2 dB more current at ff, 1.9 V and -40 C than at ss, 1.7 V and 85 C. Cold dominates, because at this overdrive the mobility sets the current. The low level spread 5.9 dB over the crossings (2.44 to 8.29 dBm), against the 5 dB window of pout_low, so no size of the segment alone puts every crossing inside the window.

## Fix
The trap now resonates at 1.98 f0 with typical capacitors, with the same -j106 ohm at f0 (2.368 nH and a 14.99 um MIM). It rejects 2f0 by 25.8 dB with low capacitors and 27.7 dB with high ones, and h2 at the low level is -25.80 dBc at x_ss_cold_rclow (`signoff run signoff/crossing_cases.toml`, commit 8aa957f). The resonance was chosen in variant runs of pa_steady on the extracted core:

| Trap resonance | h2, x_ss_cold_rclow, level 0 | Output, x_ff_cold_highv, level 0 | Turn-on loss, tt |
|---|---|---|---|
| 2f0 (before) | -24.36 dBc | 8.29 dBm | 1.89% |
| 1.985 f0 | -25.39 dBc | 8.35 dBm | 1.93% |
| 1.98 f0 | -25.80 dBc | 8.37 dBm | 1.95% |
| 1.975 f0 | -26.24 dBc | 8.39 dBm | 1.98% |
| 1.96 f0 | -27.50 dBc | 8.45 dBm | 2.02%, missed |

The trap's tuning also moves the low level at x_ff_cold_highv: at 1.98 f0 it rises by 0.08 dB and the step there falls from 3.96 to 3.89 dB, both within a tenth. At x_ss_hot_rclow the high level's PAE rose from 25.03% to 25.21%.

The window of the low level was not met. Three attempts were made on it, each on the extracted core unless stated:

1. Small segment of 48 um in place of 50 um, with the trap at 1.975 f0. The low level at x_ff_cold_highv fell only from 8.39 to 8.38 dBm, because the segment is nearly linear there, while x_ss_hot_rclow fell to 2.20 dBm and pae_low to 11.98%, under its 12%.
2. The small gate's pulse, through the width of the small branch's output nfet (5 um), with the trap at 2f0. At 4 um the pulse lengthens: h2 at x_ss_cold_rclow improves to -27.6 dBc, but the low level at x_ff_cold_highv rises to 8.72 dBm, and at the high level PAE falls to 24.94% at x_ss_hot_rclow, pae_typ to 34.95% and the turn-on loss at tt rises to 2.09%. At 6 um the pulse shortens: the low level at x_ff_cold_highv falls to 8.06 dBm, but pae_low at x_ss_hot_rclow falls to 11.91%, h2 at the low level rises to -23.0 dBc at x_ss_cold_rclow, and PAE at x_ss_hot_rclow falls to 24.82%.
3. A resistance in series with the small segment's drain, tried on the schematic with an ideal resistor as a bound on what a drawn one could do. It lowers both ends of the spread nearly alike: 8 ohm took 0.92 dB off x_ss_hot_rclow and 1.12 dB off x_ff_cold_highv, and 16 ohm 1.87 and 2.31 dB. The spread shrinks by about 0.2 dB for each 8 ohm, while pae_low at x_ss_hot_rclow falls from 12.6% to 10.7% and 9.1%.

A resistance in the segment's source would compress the spread more. In DC runs with an ideal resistor and the segment widened for the same current at tt, 15 ohm with 90 um gives a 4.0 dB spread and 20 ohm with 120 um 3.5 dB. The segment's gate would then need a small branch of about twice its drive, whose power at both levels would take pae_low under 12% at x_ss_hot_rclow by our estimate, so it was not drawn.

pout_low and level_step at x_ff_cold_highv stay listed in signoff/pending with 8.37 dBm and 3.89 dB, and signoff/crossing_cases.toml holds all three cases in CI.
