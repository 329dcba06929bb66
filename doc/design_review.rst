Design review
=============

The architecture was reviewed before any circuit was designed, and again later by reading it against the specification. The table keeps each case that held, its severity, what was done and the run that now covers it. Figures come from the schematic with estimated wire loads, through ``signoff sim`` or ``signoff run`` on ``signoff/jestx.toml``, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - The parallel-circuit class-E switch carries 2.3 Idc\ :sup:`2` rms, so it loses 3.1 Ron/R. A 25 ohm stack at 200 ohm gives under 8 dBm at typical.
     - blocks pout
     - The load is 130 ohm and the cascode is 700 um on a gate near vdd. The stack measures 10.6 ohm and 0.37 pF at tt and 14.3 ohm and 0.38 pF at ss_hot (drain capacitance at vdd, trim and wire load included).
     - ``make bench-switch`` (switch_block at tt and ss_hot), the pout row at every corner
   * - R2
     - The driver costs about 2.2 C V\ :sup:`2` f, 8 to 10 mW, which pulls PAE under 25% at ss_hot.
     - blocks pae
     - The switch stays at 220 um. pa_steady prints pdrv_mw apart from pstage_mw and pbias_mw.
     - pa_steady, the pae rows
   * - R3
     - The class-E drain holds h2 near -5.5 dBc, and a plain L-match rejects 4.88 GHz only 17 dB more than 2.44 GHz.
     - blocks h2
     - The L-match shunt arm is a series trap at 4.88 GHz (2.233 nH, 0.476 pF). network_block prints the rejection at 2f0 and 3f0 with the capacitors high and low.
     - ``make bench-network``, the h2 row
   * - R4
     - The SoC stops the clock two edges after en falls, with the sequencer still in ON.
     - blocks pd_current in use
     - OFF is reached within 5 edges of en falling, and the clock runs 6 periods after en falls.
     - seq_bench checks the 5-edge bound on every fall; pa_powerdown lowers en with rst_n high and stops the clock after 6 periods
   * - R5
     - With the RF source running in power-down, a weak input clamp lets the chain toggle.
     - blocks pd_current in use
     - A pass gate opens rf_in from the driver in power-down, and a pull-down holds drv_in (see S2). Both benches run the source from t = 0.
     - pa_wakeup and pa_powerdown print the driver input while it is clamped (vdrv_in_clamped_v)
   * - R6
     - A finger-by-finger extracted core at 2 ms a step would take 45 minutes of CI on 8 cores.
     - misses the 30-minute aim
     - The wake-up and power-down benches end at 720 ns with the step bounded at 4 ps. The cost of one step of each bench and the CI wall time are in ``doc/cpu_budget.rst``.
     - ``doc/cpu_budget.rst``
   * - R7
     - The power-down allocation had no share for the sequencer, and pfet_01v8 leakage at ff and 85 C was uncertain by 6 times.
     - likely blocks pd_current
     - pa_powerdown prints the current of each supply pin beside the total. The sequencer's standard cells are not in the transistor run (it is co-simulated), so their 0.35 uA share is not yet measured.
     - pa_powerdown at ff_hot; the sequencer share stays on the pending list
   * - S1
     - The drain shunt MIM would see the whole drain swing, near 6.9 V at 1.9 V, above the kit's 5 V rating.
     - overstress in every packet
     - The trim is two 0.1 pF cap_mim_m3_1 in series, so each takes half the RF swing, with a 20 kohm res_high_po from the mid plate to the drain to set its DC level. pa_steady prints mim_peak_v, the largest voltage across any MIM of the stage and the output network, and the project row mim_stress holds it under 5 V.
     - pa_steady at every corner (ff_hot at 1.9 V) and the mismatch runs at 1.9 V
   * - S2
     - A 14 ohm input clamp shorts the running 50 ohm source in power-down and takes about 25 mW from it.
     - defeats power-down at SoC level
     - The input clamp is a CMOS pass gate in series, open when drive_en is low, with a small pull-down on the driver side. pa_powerdown prints the source's power and mean current in power-down, and the project row pd_source_power holds the power under 20 uW.
     - pa_powerdown at ff_hot
   * - S3
     - pout, pae, h2 and h3 are judged on the extracted core in the specification, yet no extracted run was tied to them, and a drawn block would drop its wire loads.
     - a miss could ship
     - Not built yet: pa_core has no layout. The rule is kept for the next step. pa_steady will run with the extracted pa_core at all four corners for these rows, and every run that still uses a schematic keeps its CW wire loads.
     - on the pending list until the core is drawn
