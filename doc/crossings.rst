Corner crossings
================

The CI corners of jestx take the slow process at 1.7 V with high resistors and capacitors, once at -40 C and once at 85 C, and the fast process at 1.9 V and 85 C with low resistors and capacitors. The supply range of 1.7 to 1.9 V and the temperature range of -40 to 85 C also allow the crossings below, in which the fast process meets a low supply or cold, and the passives move against the transistors. Each block bench and pa_steady, the shortest bench of the whole amplifier, are run once at every crossing, outside CI, before the corners are closed. The rows pout, pae, h2, h3, stability and mim_stress are judged on pa_steady.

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

It runs the benches at the crossing corners and then at the four CI corners for comparison::

    signoff sim crossings/crossings.toml switch_block network_block bias_block driver_block clamps_block pa_steady \
        --corner x_ff_hot_lowv,x_ff_cold_highv,x_ff_hot_rchigh,x_ss_hot_rclow,x_ss_cold_rclow \
        --samples 0 -j 3 --out build/signoff/crossings
    signoff sim signoff/jestx.toml switch_block network_block bias_block driver_block clamps_block pa_steady \
        --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 3 --out build/signoff/crossings_ref

crossings/crossings.toml includes signoff/jestx.toml and adds only the five corners. It is kept out of signoff/, because CI runs every configuration there. The target takes about 25 s of wall time on 3 cores. Any change of the circuit calls for a new run before the corners are closed.

Results
-------

Every figure comes from the schematic with estimated wire loads (no block is drawn yet), from ``make crossings`` on commit e66840f.

.. code-block:: text

    ===============================  =====  =======  ======  ======  =============  ===============  ===============  ==============  ===============
    Figure                              tt  ss_cold  ss_hot  ff_hot  x_ff_hot_lowv  x_ff_cold_highv  x_ff_hot_rchigh  x_ss_hot_rclow  x_ss_cold_rclow
    ===============================  =====  =======  ======  ======  =============  ===============  ===============  ==============  ===============
    switch_block.ron_stack_ohm        10.6      9.9    14.3    11.8           13.0              7.3             11.9            14.2              9.9
    switch_block.cg_v                1.748    1.694   1.664   1.778          1.638            1.829            1.754           1.672            1.696
    switch_block.cdrain_pf           0.367    0.378   0.380   0.356          0.359            0.355            0.370           0.365            0.363
    network_block.gain_f0_db         -5.20    -5.00   -5.00   -5.17          -5.17            -5.17            -5.00           -5.17            -5.17
    network_block.rej2_db             39.9     31.9    31.9    27.7           27.7             27.7             31.9            27.7             27.7
    network_block.rej3_db             25.2     25.0    25.0    25.8           25.8             25.8             25.0            25.8             25.8
    bias_block.cg_final_v            1.745    1.692   1.661   1.772          1.634            1.825            1.748           1.669            1.695
    bias_block.t_cg90_ns              52.5     70.5    69.9    37.5           41.0             38.0             59.7            43.4             43.4
    bias_block.ibias_ua               22.1      3.1    13.6    57.3           29.3             35.5             51.9            13.8              2.2
    driver_block.duty_pct             50.4     51.5    52.9    49.8           52.2             48.4             49.8            52.9             51.5
    driver_block.trise_ps             62.0     72.2    73.3    57.2           63.8             50.8             57.1            73.4             72.2
    driver_block.tfall_ps             60.0     62.1    74.4    60.9           65.6             43.7             60.6            74.6             62.2
    driver_block.pdrv_mw              6.76     5.67    5.90    7.92           6.19             7.58             7.92            5.91             5.67
    clamps_block.vdrv_in_clamped_mv   0.89     0.86    0.94    0.90           1.06             0.86             0.90            0.94             0.86
    clamps_block.vgate_clamped_mv     18.4     17.0    22.7    19.6           20.9             13.9             19.6            22.7             17.0
    clamps_block.isrc_pd_ua           29.8     31.7    32.8    27.6           28.7             26.8             27.6            32.8             31.7
    clamps_block.vheader_drop_mv      18.6     21.2    21.8    16.8           18.7             15.7             16.8            21.8             21.2
    pa_steady.pout_dbm               10.32     9.68    8.52   10.65           9.33            11.78            10.49            8.65             9.75
    pa_steady.pae_pct                 33.2     32.9    26.6    31.7           30.0             38.4             30.7            27.4             33.5
    pa_steady.h2_dbc                 -48.9    -42.9   -44.3   -35.8          -36.2            -34.9            -42.2           -37.5            -36.2
    pa_steady.h3_dbc                 -41.3    -40.2   -40.8   -40.8          -41.1            -40.5            -41.9           -40.5            -39.3
    pa_steady.spur_dbc               -63.1    -62.9   -60.6   -64.2          -62.1            -65.4            -64.5           -59.5            -61.0
    pa_steady.mim_peak_v              3.80     3.32    3.10    4.27           3.70             4.61             3.78            3.45             3.69
    pa_steady.vds_peak_v              1.49     1.34    1.42    1.52           1.41             1.52             1.51            1.43             1.34
    pa_steady.pdc_mw                  32.0     27.9    26.3    36.2           28.1             39.0             36.1            26.3             27.8
    ===============================  =====  =======  ======  ======  =============  ===============  ===============  ==============  ===============

The network contains only coils, resistors and MIM capacitors, and its figures change with the capacitor corner alone. Every crossing therefore repeats ss_hot (high) or ff_hot (low) for network_block.

The rows judged on pa_steady hold at every crossing.

==========  ===========  ============================  =================================
Row         Limit        Worst at the CI corners       Worst at the crossings
==========  ===========  ============================  =================================
pout        >= 8 dBm     8.52 dBm (ss_hot)             8.65 dBm (x_ss_hot_rclow)
pae         >= 25 %      26.62 % (ss_hot)              27.41 % (x_ss_hot_rclow)
h2          <= -25 dBc   -35.8 dBc (ff_hot)            -34.9 dBc (x_ff_cold_highv)
h3          <= -25 dBc   -40.2 dBc (ss_cold)           -39.3 dBc (x_ss_cold_rclow)
stability   <= -25 dBc   -60.6 dBc (ss_hot)            -59.5 dBc (x_ss_hot_rclow)
mim_stress  <= 5 V       4.27 V (ff_hot)               4.61 V (x_ff_cold_highv)
==========  ===========  ============================  =================================

``signoff sim --corner`` replaces each row's corners, so it also prints active_power and pae_typ at the crossings. Both rows are judged at tt alone and are not read here.

Findings
--------

Every block works at every crossing. For each corner:

- x_ff_hot_lowv: the bias gives its lowest cg of the nine corners, 1.634 V, and the stack rises to 13.0 ohm, between tt and ss_hot. The amplifier gives 9.33 dBm at 30.0% PAE.
- x_ff_cold_highv: the strongest corner, with a 7.3 ohm stack, 11.78 dBm, 38.4% PAE and 39.0 mW from the supply. It sets the worst h2 (-34.9 dBc) and the largest MIM voltage (4.61 V, 0.39 V under the rating) of the nine corners, and the shortest duty cycle (48.4%). The thin-oxide switch peaks at 1.52 V, as at ff_hot.
- x_ff_hot_rchigh: 10.49 dBm at 30.7% PAE. High capacitors keep h2 at -42.2 dBc.
- x_ss_hot_rclow: the weakest crossing, 8.65 dBm at 27.4% PAE, still above ss_hot. It sets the largest non-harmonic component (-59.5 dBc), and the driver is as slow as at ss_hot (73 ps rise, 52.9% duty).
- x_ss_cold_rclow: 9.75 dBm at 33.5% PAE. It sets the worst h3 (-39.3 dBc).

Two cases are kept open:

- At slow and cold the reference stack of the bias cell is nearly off. It draws 2.2 uA at x_ss_cold_rclow and 3.1 uA at ss_cold, against 22 uA at tt, and cg sits 5 to 8 mV under vdd at 1.7 V. cg then follows the supply through the feed resistor, as in the failure note "Cascode bias stuck at the supply", though only at the slow corners and cold. No row suffers, because a higher cg lowers the stack's on-resistance (9.9 ohm) and the switch peaks lowest there (1.34 V). The case is already present at ss_cold.
- The second-harmonic trap is tuned for typical capacitors. network_block rejects 2f0 by 39.9 dB at tt, 31.9 dB with high capacitors and 27.7 dB with low ones, and every corner with low capacitors gives h2 between -37.5 and -34.9 dBc. h2 holds with at least 9.9 dB of margin.

pa_wakeup and pa_powerdown are longer and were not run at the crossings, so wakeup, function, vds_peak at 1.9 V, pd_current and pd_source_power have no figure here. pa_steady's own peak on the switch at the two 1.9 V crossings is 1.52 V and 1.51 V, against 1.52 V at ff_hot.
