Corner crossings
================

The CI corners of jestx take the slow process at 1.7 V with high resistors and capacitors, once at -40 C and once at 85 C, and the fast process at 1.9 V and 85 C with low resistors and capacitors. The supply range of 1.7 to 1.9 V and the temperature range of -40 to 85 C also allow the crossings below, in which the fast process meets a low supply or cold, and the passives move against the transistors. Each block bench and pa_steady, the shortest bench of the whole amplifier, are run once at every crossing, outside CI, before the corners are closed. pa_steady runs at both power levels, so the rows pout, pae, h2, h3, stability and mim_stress and the low level's rows pout_low, pae_low, h2_low and h3_low are judged there. It simulates 120 periods and measures the last 32.

=================  =======  =====  ===========  ==============
Corner             Process  vdd    Temperature  res and cap
=================  =======  =====  ===========  ==============
x_ff_hot_lowv      ff       1.7 V  85 C         low
x_ff_cold_highv    ff       1.9 V  -40 C        low
x_ff_hot_rchigh    ff       1.9 V  85 C         high
x_ss_hot_rclow     ss       1.7 V  85 C         low
x_ss_cold_rclow    ss       1.7 V  -40 C        low
=================  =======  =====  ===========  ==============

Slow and cold at 1.7 V with high passives is the CI corner ss_cold, so it is not repeated among the crossings.

Running
-------

The crossings are run by one target::

    make crossings

It builds the netlists and pa_core's layout if they are missing, runs the benches at the crossing corners and then at the four CI corners for comparison::

    signoff sim crossings/crossings.toml switch_block network_block bias_block driver_block clamps_block pa_steady \
        --corner x_ff_hot_lowv,x_ff_cold_highv,x_ff_hot_rchigh,x_ss_hot_rclow,x_ss_cold_rclow \
        --samples 0 -j 3 --out build/signoff/crossings
    signoff sim signoff/jestx.toml switch_block network_block bias_block driver_block clamps_block pa_steady \
        --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 3 --out build/signoff/crossings_ref

The five corners are in crossings/corners.toml. crossings/crossings.toml includes them with signoff/jestx.toml and is kept out of signoff/, because CI runs every configuration there. The target takes about 3 minutes of wall time on 3 cores. Any change of the circuit calls for a new run before the corners are closed.

``signoff sim --corner`` replaces each row's corners, so the rows held at tt alone (active_power, pae_typ, turn_on_loss and power_low) are also judged at every corner given. signoff sim ends with status 1 when one of them is missed there, as active_power, turn_on_loss and power_low are at the crossings and turn_on_loss is at ss_cold and ss_hot. The target still makes both runs and then fails, so a failed ``make crossings`` must be read row by row. The rows judged at every corner are the ones read here.

Cases held in CI
----------------

A case that once missed a row at a crossing is held as a row of its own in signoff/crossing_cases.toml, which CI runs with the other configurations. It includes crossings/corners.toml and runs pa_steady and pa_levels on the extracted core at the one crossing of each row.

=========================  ===============  ==================  =========  =====================
Row                        Crossing         Figure              Limit      Status
=========================  ===============  ==================  =========  =====================
h2_low_ss_cold_rclow       x_ss_cold_rclow  pa_steady, level 0  <= -25     met, -25.80 dBc
pout_low_ff_cold_highv     x_ff_cold_highv  pa_steady, level 0  2 to 7     missed, 8.37 dBm
level_step_ff_cold_highv   x_ff_cold_highv  pa_levels           >= 4       missed, 3.89 dB
=========================  ===============  ==================  =========  =====================

The two misses stand in signoff/pending. The figures come from ``signoff run signoff/crossing_cases.toml`` on commit 8aa957f.

Results
-------

Every figure comes from ``make crossings`` on commit 8aa957f, with no uncommitted change in spice/, xschem/, benches/, layout/ or crossings/.

pa_steady simulates pa_core as extracted by Magic from build/layout/pa_core.gds, because signoff/jestx.toml gives pa_core a layout. The cells.spice of each pa_steady run folder begins with "pa_core, extracted by Magic". The block benches (switch_block, network_block, bias_block, driver_block and clamps_block) simulate the xschem schematics with their wire loads, and those of switch_stage are back-annotated from the layout. network_block includes spice/output_network.spice alone. driver_block runs at the high level, with the main gate timed.

In this models configuration signoff's table words every status as "met on the schematic" or "missed on the schematic", and its last line names the schematics of the cells, even for pa_steady, which ran on the extraction.

.. code-block:: text

    ===================================  =====  =======  ======  ======  =============  ===============  ===============  ==============  ===============
    Figure                                  tt  ss_cold  ss_hot  ff_hot  x_ff_hot_lowv  x_ff_cold_highv  x_ff_hot_rchigh  x_ss_hot_rclow  x_ss_cold_rclow
    ===================================  =====  =======  ======  ======  =============  ===============  ===============  ==============  ===============
    switch_block.ron_stack_ohm            10.6      9.9    14.3    11.8           13.0              7.3             11.9            14.2              9.9
    switch_block.cg_v                    1.748    1.694   1.664   1.778          1.638            1.829            1.754           1.672            1.696
    switch_block.cdrain_pf               0.467    0.478   0.480   0.456          0.459            0.455            0.470           0.465            0.463
    network_block.gain_f0_db             -5.49    -5.27   -5.27   -5.51          -5.51            -5.51            -5.27           -5.51            -5.51
    network_block.rej2_db                 35.8     27.7    27.7    25.8           25.8             25.8             27.7            25.8             25.8
    network_block.rej3_db                 22.2     22.0    22.0    22.7           22.7             22.7             22.0            22.7             22.7
    bias_block.cg_final_v                1.745    1.692   1.661   1.772          1.634            1.825            1.748           1.669            1.695
    bias_block.t_cg90_ns                  52.5     70.5    69.9    37.5           41.0             38.0             59.7            43.4             43.4
    bias_block.ibias_ua                   22.1      3.1    13.6    57.3           29.3             35.5             51.9            13.8              2.2
    driver_block.duty_pct                 50.6     51.6    51.2    50.5           52.1             48.8             50.4            51.3             51.6
    driver_block.trise_ps                 69.3     80.9    82.0    62.6           70.2             56.8             62.8            81.8             80.7
    driver_block.tfall_ps                 65.9     68.0    82.0    65.1           70.4             48.7             64.8            82.2             68.1
    driver_block.pdrv_mw                  7.19     6.02    6.23    8.42           6.57             8.09             8.41            6.23             6.03
    clamps_block.vdrv_in_clamped_mv       72.8     73.0    91.6    69.5           73.0             54.5             69.5            91.6             73.0
    clamps_block.vgate_clamped_mv         14.3     13.1    17.6    15.2           16.2             10.7             15.2            17.6             13.1
    clamps_block.isrc_pd_ua               46.8     47.9    50.6    45.6           45.6             43.0             45.6            50.6             47.9
    clamps_block.vheader_drop_mv          18.6     21.2    21.8    16.8           18.7             15.7             16.8            21.8             21.2
    pa_steady.pout_dbm                   10.87    10.37    8.96   11.10           9.68            12.30            11.09            8.53            10.24
    pa_steady.pae_pct                     35.2     36.4    28.7    31.9           29.6             39.7             33.3            25.2             33.4
    pa_steady.h2_dbc                     -41.9    -35.5   -37.5   -30.9          -31.1            -30.5            -35.2           -31.9            -30.7
    pa_steady.h3_dbc                     -37.3    -40.1   -39.5   -35.2          -35.8            -34.4            -41.3           -35.5            -34.9
    pa_steady.spur_dbc                   -68.0    -67.3   -65.0   -70.2          -67.5            -72.8            -69.5           -64.7            -65.3
    pa_steady.mim_peak_v                  3.37     3.03    2.74    3.64           3.15             4.00             3.35            2.92             3.29
    pa_steady.vds_peak_v                  0.99     0.79    0.81    1.14           0.96             1.19             1.08            0.82             0.81
    pa_steady.pdc_mw                      34.4     29.7    27.0    40.0           31.1             42.5             38.2            27.8             31.3
    pa_steady.turn_on_pct                 1.95     7.99    8.94    0.97           1.27             0.65             6.55            2.11             0.76
    pa_steady.vdrain_turn_on_v            0.98     1.82    1.81    0.76           0.76             0.64             1.86            0.92             0.60
    pa_steady.cstack_pf                  0.437    0.453   0.449   0.425          0.427            0.429            0.448           0.427            0.425
    pa_steady.pout_dbm, level 0           6.16     5.38    3.38    5.35           3.63             8.37             6.29            2.46             3.99
    pa_steady.pae_pct, level 0            22.0     22.1    15.5    16.7           14.7             27.0             20.9            12.4             16.3
    pa_steady.h2_dbc, level 0            -40.9    -35.5   -38.3   -28.7          -29.6            -28.1            -38.6           -27.9            -25.8
    pa_steady.h3_dbc, level 0            -36.3    -38.2   -39.3   -34.3          -35.7            -32.8            -37.9           -36.4            -33.5
    pa_steady.spur_dbc, level 0          -68.6    -66.7   -65.5   -72.5          -70.1            -72.0            -69.5           -67.8            -67.6
    pa_steady.mim_peak_v, level 0         2.74     2.51    2.27    2.80           2.38             3.33             2.69            2.29             2.59
    pa_steady.vds_peak_v, level 0         0.88     0.70    0.74    0.98           0.83             1.04             0.96            0.73             0.70
    pa_steady.pdc_mw, level 0             18.3     15.1    13.3    19.9           14.9             25.1             19.9            13.2             14.7
    pa_steady.turn_on_pct, level 0        6.10    12.72   16.36    5.84           7.57             1.79            11.35            9.32             4.15
    pa_steady.vdrain_turn_on_v, level 0   1.34     1.74    1.86    1.37           1.36             0.87             1.92            1.42             0.99
    pa_steady.cstack_pf, level 0         0.431    0.437   0.419   0.417          0.411            0.425            0.415           0.408            0.424
    ===================================  =====  =======  ======  ======  =============  ===============  ===============  ==============  ===============

pa_steady reads the stack capacitance (cstack_pf) from the drain's own fall, and the drain voltage when the switch gate rises through 0.5 V (vdrain_turn_on_v), on the small segment's gate at level 0. turn_on_pct is half C V squared at f0 over the stage's DC power.

The network contains only coils, plain resistors and MIM capacitors, and its figures change with the capacitor corner alone. Every crossing therefore repeats ss_hot (high) or ff_hot (low) for network_block.

================  ===============  ============================  =================================
Row               Limit            Worst at the CI corners       Worst at the crossings
================  ===============  ============================  =================================
pout              >= 8 dBm         8.96 dBm (ss_hot)             8.53 dBm (x_ss_hot_rclow)
pae               >= 25 %          28.69 % (ss_hot)              25.21 % (x_ss_hot_rclow)
h2                <= -25 dBc       -30.87 dBc (ff_hot)           -30.54 dBc (x_ff_cold_highv)
h3                <= -25 dBc       -35.2 dBc (ff_hot)            -34.4 dBc (x_ff_cold_highv)
stability         <= -25 dBc       -65.0 dBc (ss_hot)            -64.7 dBc (x_ss_hot_rclow)
mim_stress        <= 5 V           3.64 V (ff_hot)               4.00 V (x_ff_cold_highv)
pout_low          2 to 7 dBm       3.38 to 6.16 dBm              2.46 to 8.37 dBm, missed
pae_low           >= 12 %          15.49 % (ss_hot)              12.43 % (x_ss_hot_rclow)
h2_low            <= -25 dBc       -28.71 dBc (ff_hot)           -25.80 dBc (x_ss_cold_rclow)
h3_low            <= -25 dBc       -34.3 dBc (ff_hot)            -32.8 dBc (x_ff_cold_highv)
turn_on_loss      <= 2 % (tt)      8.94 % (ss_hot), printed      6.55 % (x_ff_hot_rchigh), printed
================  ===============  ============================  =================================

At tt the supply takes 34.4 mW (active_power, at most 40 mW) and the PAE is 35.2% (pae_typ, stretch goal of 35%), and the turn-on loss is 1.95%. At the low level the supply takes 18.3 mW at tt (power_low, at most 20 mW). These rows are judged at tt alone.

Findings
--------

Every block works at every crossing. The low level misses its window at one crossing, and every other judged row holds at every crossing.

- x_ff_cold_highv: the strongest corner, with a 7.3 ohm stack, 12.30 dBm and 39.7% PAE at the high level and 8.37 dBm at the low level, 1.37 dB over pout_low's 7 dBm. The two-packet run there gives a step of 3.89 dB between the levels, against level_step's 4 dB at 1.9 V. It draws 42.5 mW at the high level and 25.1 mW at the low level, which would exceed active_power and power_low if those rows were judged outside tt. It sets the largest MIM voltage of the nine corners (4.00 V), the shortest duty cycle (48.8%) and the highest switch peak in pa_steady (1.19 V, against 1.14 V at ff_hot).
- x_ss_hot_rclow: the weakest corner, 8.53 dBm at 25.2% PAE, 0.43 dB and 3.5 points under ss_hot, so the CI corners do not bound pout and pae, and PAE keeps only 0.2 points of margin. At the low level it gives 2.46 dBm at 12.4% PAE, both within half a unit of their limits.
- x_ss_cold_rclow: it sets the worst h2 at the low level (-25.80 dBc), with 0.8 dB of margin. At the high level it gives 10.24 dBm at 33.4% PAE.
- x_ff_hot_lowv: the bias gives its lowest cg of the nine corners, 1.634 V, and the stack rises to 13.0 ohm. The amplifier gives 9.68 dBm at 29.6% PAE and 3.63 dBm at the low level.
- x_ff_hot_rchigh: 11.09 dBm at 33.3% PAE, and high capacitors keep h2 at -35.2 dBc. The drain is still at 1.86 V when the switch turns on, for a turn-on loss of 6.55%, the largest of the crossings.

The low level is set by the 50 um segment alone, which saturates over much of its on-time, so it follows that segment's current. Over the crossings that current spreads further than the high level does: the low level runs from 2.46 to 8.37 dBm (5.9 dB), against 8.53 to 12.30 dBm (3.8 dB) at the high level and a window of 5 dB for pout_low. No sizing of the segment or of its driver branch puts the whole spread inside the window while pae_low holds at x_ss_hot_rclow, as doc/failures/low_level_crossings.md records, so pout_low and level_step at x_ff_cold_highv are listed in signoff/pending with their figures.

We keep three more cases open:

- The second-harmonic trap is series resonant at 1.98 f0 with typical capacitors, so the MIM corners move it to either side of 2f0. network_block rejects 2f0 by 35.8 dB at tt, 27.7 dB with high capacitors and 25.8 dB with low ones. Low capacitors still set the worst h2 at both levels, -30.9 to -30.5 dBc at the high level and -29.6 to -25.8 dBc at the low level, where the drain follows the small gate's pulse more closely.
- With high capacitors the switch turns on well above the cascode's knee. The drain is at 1.86 V at x_ff_hot_rchigh, 1.82 V at ss_cold and 1.81 V at ss_hot when the switch turns on, for turn-on losses of 6.55%, 7.99% and 8.94% at the high level. With low capacitors it turns on between 0.60 and 0.92 V (0.65 to 2.11%). The stack capacitance that pa_steady reads moves only between 0.425 and 0.453 pF, which points to the network's MIM capacitors rather than the stack, but the cause was not isolated. This extends the case of ss_hot in the note "Drain not at zero when the switch turns on" (section Fix) to the fast process.
- At slow and cold the reference stack of the bias cell is nearly off. It draws 2.2 uA at x_ss_cold_rclow and 3.1 uA at ss_cold, against 22 uA at tt, and cg sits 5 to 8 mV under vdd at 1.7 V. cg then follows the supply through the feed resistor, as in the note "Cascode bias stuck at the supply", though only at the slow corners and cold. No row suffers, because a higher cg lowers the stack's on-resistance (9.9 ohm) and the switch peaks lowest there (0.79 V at ss_cold, 0.81 V at x_ss_cold_rclow).

pa_wakeup and pa_powerdown are longer and were not run at the crossings, so function, wakeup, vds_peak at 1.9 V, pd_current and pd_source_power have no figure here. pa_steady's own peak on the switch at the two 1.9 V crossings is 1.19 V and 1.08 V, against 1.14 V at ff_hot and the 1.98 V limit of vds_peak. pa_levels was run at x_ff_cold_highv alone, where its peak through both packets is 1.19 V.
