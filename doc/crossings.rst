Corner crossings
================

The CI corners of jestx take the slow process at 1.7 V with high resistors and capacitors, once at -40 C and once at 85 C, and the fast process at 1.9 V and 85 C with low resistors and capacitors. The supply range of 1.7 to 1.9 V and the temperature range of -40 to 85 C also allow the crossings below, in which the fast process meets a low supply or cold, and the passives move against the transistors. Each block bench and pa_steady, the shortest bench of the whole amplifier, are run once at every crossing, outside CI, before the corners are closed. The rows pout, pae, h2, h3, stability and mim_stress are judged on pa_steady, which simulates 120 periods and measures the last 32.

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

crossings/crossings.toml includes signoff/jestx.toml and adds only the five corners. It is kept out of signoff/, because CI runs every configuration there. The target takes about 2.5 minutes of wall time on 3 cores (146 s in the run below). Any change of the circuit calls for a new run before the corners are closed.

``signoff sim --corner`` replaces each row's corners, so the rows held at tt alone (active_power, pae_typ and turn_on_loss) are also judged at every corner given. signoff sim ends with status 1 when one of them is missed there, as active_power and turn_on_loss are at the crossings and turn_on_loss is at ss_cold and ss_hot. The target still makes both runs and then fails, so a failed ``make crossings`` must be read row by row. The rows judged at every corner are the ones read here.

Results
-------

Every figure comes from ``make crossings`` on commit 6a15d2e, with no uncommitted change in spice/, xschem/, benches/ or signoff/.

pa_steady simulates pa_core as extracted by Magic from build/layout/pa_core.gds, because signoff/jestx.toml gives pa_core a layout. The cells.spice of each pa_steady run folder begins with "pa_core, extracted by Magic". The block benches (switch_block, network_block, bias_block, driver_block and clamps_block) simulate the xschem schematics with their wire loads, and those of switch_stage (CW1 to CW3) are back-annotated from the layout. network_block includes spice/output_network.spice alone.

In this models configuration signoff's table words every status as "met on the schematic" or "missed on the schematic", and its last line names the schematics of the cells, even for pa_steady, which ran on the extraction.

.. code-block:: text

    ===============================  =====  =======  ======  ======  =============  ===============  ===============  ==============  ===============
    Figure                              tt  ss_cold  ss_hot  ff_hot  x_ff_hot_lowv  x_ff_cold_highv  x_ff_hot_rchigh  x_ss_hot_rclow  x_ss_cold_rclow
    ===============================  =====  =======  ======  ======  =============  ===============  ===============  ==============  ===============
    switch_block.ron_stack_ohm        10.6      9.9    14.3    11.8           13.0              7.3             11.9            14.2              9.9
    switch_block.cg_v                1.748    1.694   1.664   1.778          1.638            1.829            1.754           1.672            1.696
    switch_block.cdrain_pf           0.467    0.478   0.480   0.456          0.459            0.455            0.470           0.465            0.463
    network_block.gain_f0_db         -5.49    -5.27   -5.27   -5.51          -5.51            -5.51            -5.27           -5.51            -5.51
    network_block.rej2_db             36.8     28.9    28.9    24.4           24.4             24.4             28.9            24.4             24.4
    network_block.rej3_db             22.4     22.2    22.2    23.0           23.0             23.0             22.2            23.0             23.0
    bias_block.cg_final_v            1.745    1.692   1.661   1.772          1.634            1.825            1.748           1.669            1.695
    bias_block.t_cg90_ns              52.5     70.5    69.9    37.5           41.0             38.0             59.7            43.4             43.4
    bias_block.ibias_ua               22.1      3.1    13.6    57.3           29.3             35.5             51.9            13.8              2.2
    driver_block.duty_pct             50.6     51.4    53.1    50.1           52.4             48.5             50.0            53.1             51.4
    driver_block.trise_ps             65.9     77.5    78.0    60.2           67.3             53.9             60.4            77.8             77.4
    driver_block.tfall_ps             65.3     67.6    81.0    66.1           71.4             47.4             65.9            81.2             67.7
    driver_block.pdrv_mw              7.07     5.93    6.17    8.28           6.47             7.94             8.27            6.17             5.94
    clamps_block.vdrv_in_clamped_mv   0.89     0.86    0.94    0.90           1.06             0.86             0.90            0.94             0.86
    clamps_block.vgate_clamped_mv     18.3     16.9    22.4    19.4           20.8             13.8             19.4            22.4             16.9
    clamps_block.isrc_pd_ua           29.8     31.7    32.8    27.6           28.7             26.8             27.6            32.8             31.7
    clamps_block.vheader_drop_mv      18.6     21.2    21.8    16.8           18.7             15.7             16.8            21.8             21.2
    pa_steady.pout_dbm               10.86    10.27    9.13   11.03           9.62            12.28            11.06            8.75             9.95
    pa_steady.pae_pct                 35.4     36.5    29.5    31.9           29.6             39.9             33.7            26.0             32.4
    pa_steady.h2_dbc                 -42.7    -36.9   -37.7   -29.3          -29.5            -29.0            -36.5           -30.2            -29.0
    pa_steady.h3_dbc                 -36.7    -38.4   -40.0   -34.6          -35.2            -34.1            -40.1           -35.6            -33.8
    pa_steady.spur_dbc               -68.1    -67.4   -65.0   -70.4          -67.6            -73.0            -69.7           -64.5            -64.6
    pa_steady.mim_peak_v              3.39     3.02    2.79    3.66           3.17             4.00             3.36            2.98             3.28
    pa_steady.vds_peak_v              1.00     0.80    0.83    1.15           0.97             1.19             1.09            0.84             0.82
    pa_steady.pdc_mw                  34.1     28.9    27.3    39.3           30.6             42.1             37.5            28.3             30.2
    pa_steady.turn_on_pct             1.71     6.42    9.65    0.94           1.18             0.64             5.68            1.84             0.73
    pa_steady.vdrain_turn_on_v        0.92     1.62    1.93    0.74           0.73             0.64             1.74            0.88             0.58
    pa_steady.cstack_pf              0.433    0.447   0.439   0.422          0.423            0.426            0.436           0.424            0.421
    ===============================  =====  =======  ======  ======  =============  ===============  ===============  ==============  ===============

pa_steady reads the stack capacitance (cstack_pf) from the drain's own fall, and the drain voltage when the switch gate rises through 0.5 V (vdrain_turn_on_v). turn_on_pct is half C V squared at f0 over the stage's DC power.

The network contains only coils, plain resistors and MIM capacitors, and its figures change with the capacitor corner alone. Every crossing therefore repeats ss_hot (high) or ff_hot (low) for network_block.

The rows judged on pa_steady hold at every crossing. turn_on_loss is judged at tt alone, where it is 1.71%, so the other corners are printed only.

================  ===========  ============================  =================================
Row               Limit        Worst at the CI corners       Worst at the crossings
================  ===========  ============================  =================================
pout              >= 8 dBm     9.13 dBm (ss_hot)             8.75 dBm (x_ss_hot_rclow)
pae               >= 25 %      29.51 % (ss_hot)              26.00 % (x_ss_hot_rclow)
h2                <= -25 dBc   -29.33 dBc (ff_hot)           -29.01 dBc (x_ss_cold_rclow)
h3                <= -25 dBc   -34.6 dBc (ff_hot)            -33.8 dBc (x_ss_cold_rclow)
stability         <= -25 dBc   -65.0 dBc (ss_hot)            -64.5 dBc (x_ss_hot_rclow)
mim_stress        <= 5 V       3.66 V (ff_hot)               4.00 V (x_ff_cold_highv)
turn_on_loss      <= 2 % (tt)  9.65 % (ss_hot), printed      5.68 % (x_ff_hot_rchigh), printed
================  ===========  ============================  =================================

At tt the supply takes 34.1 mW (active_power, at most 40 mW) and the PAE is 35.4% (pae_typ, stretch goal of 35%). Both rows are judged at tt alone.

Findings
--------

Every block works at every crossing, and no judged row is missed. For each corner:

- x_ff_hot_lowv: the bias gives its lowest cg of the nine corners, 1.634 V, and the stack rises to 13.0 ohm, between tt and ss_hot. The amplifier gives 9.62 dBm at 29.6% PAE, with h2 at -29.5 dBc. The switch turns on with the drain at 0.73 V (1.18% turn-on loss).
- x_ff_cold_highv: the strongest corner, with a 7.3 ohm stack, 12.28 dBm and 39.9% PAE. It draws 42.1 mW from the supply, which would exceed the 40 mW of active_power if that row were judged outside tt. It sets the largest MIM voltage of the nine corners (4.00 V, 1.0 V under the rating), the shortest duty cycle (48.5%) and the highest switch peak in pa_steady (1.19 V, against 1.15 V at ff_hot). h2 is -29.04 dBc.
- x_ff_hot_rchigh: 11.06 dBm at 33.7% PAE, and high capacitors keep h2 at -36.5 dBc. The drain is still at 1.74 V when the switch turns on, for a turn-on loss of 5.68%, the largest of the crossings.
- x_ss_hot_rclow: the weakest corner of the nine, 8.75 dBm at 26.0% PAE. It falls 0.38 dB and 3.5 points under ss_hot, so the CI corners no longer bound pout and pae, and PAE keeps only 1.0 point of margin. network_block passes 0.24 dB less at f0 with low capacitors (-5.51 dB against -5.27 dB). The corner also sets the largest non-harmonic component (-64.5 dBc), and the driver is as slow as at ss_hot (77.8 ps rise, 81.2 ps fall, 53.1% duty).
- x_ss_cold_rclow: 9.95 dBm at 32.4% PAE. It sets the worst h2 (-29.01 dBc) and the worst h3 (-33.8 dBc) of the nine corners.

We keep three cases open:

- The second-harmonic trap is tuned for typical capacitors. network_block rejects 2f0 by 36.8 dB at tt, 28.9 dB with high capacitors and 24.4 dB with low ones. Every corner with low capacitors gives h2 between -30.2 and -29.0 dBc, whatever the process. The worst is -29.01 dBc at x_ss_cold_rclow, and at the fast corners with low capacitors h2 reads -29.04 dBc (x_ff_cold_highv), -29.33 dBc (ff_hot) and -29.5 dBc (x_ff_hot_lowv). h2 holds with 4.0 dB of margin. h3 follows the capacitor corner too (-35.6 to -33.8 dBc with low capacitors, -40.1 to -36.7 dBc otherwise), although network_block rejects 3f0 slightly better with low capacitors (23.0 dB against 22.2 dB). The cause of the h3 shift was not isolated.
- With high capacitors the switch turns on well above the cascode's knee. The drain is at 1.74 V at x_ff_hot_rchigh, 1.62 V at ss_cold and 1.93 V at ss_hot when the switch turns on, for turn-on losses of 5.68%, 6.42% and 9.65%. With low capacitors it turns on between 0.58 and 0.88 V (0.64 to 1.84%). The stack capacitance that pa_steady reads moves only between 0.421 and 0.447 pF, which points to the network's MIM capacitors rather than the stack, but the cause was not isolated. This extends the case of ss_hot in the note "Drain not at zero when the switch turns on" (section Fix) to the fast process.
- At slow and cold the reference stack of the bias cell is nearly off. It draws 2.2 uA at x_ss_cold_rclow and 3.1 uA at ss_cold, against 22 uA at tt, and cg sits 5 to 8 mV under vdd at 1.7 V. cg then follows the supply through the feed resistor, as in the note "Cascode bias stuck at the supply", though only at the slow corners and cold. No row suffers, because a higher cg lowers the stack's on-resistance (9.9 ohm) and the switch peaks lowest there (0.80 V at ss_cold, 0.82 V at x_ss_cold_rclow). The case is already present at ss_cold.

pa_wakeup and pa_powerdown are longer and were not run at the crossings, so function, wakeup, vds_peak at 1.9 V, pd_current and pd_source_power have no figure here. pa_steady's own peak on the switch at the two 1.9 V crossings is 1.19 V and 1.09 V, against 1.15 V at ff_hot and the 1.98 V limit of vds_peak.
