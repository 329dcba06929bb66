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
     - The input clamp is a pass gate in series, open when drive_en is low, with a small pull-down on the driver side. Its PMOS sits in an n-well on rf_in, and its gate follows rf_in whenever the gate is open, so the source is also blocked while the supplies ramp (doc/powerup.rst). pa_powerdown prints the source's power and mean current in power-down, and the project row pd_source_power holds the power under 20 uW.
     - pa_powerdown at ff_hot
   * - S3
     - pout, pae, h2 and h3 are judged on the extracted core in the specification, yet no extracted run was tied to them, and a drawn block would drop its wire loads.
     - a miss could ship
     - pa_core is drawn (``layout/pa_core.tcl``) and has its layout key in ``signoff/jestx.toml``, so pa_steady, pa_wakeup and pa_powerdown simulate its Magic extraction at every corner. Every schematic still simulated keeps its CW wire loads, now back-annotated from that extraction.
     - ``signoff run signoff/jestx.toml``, the pout, pae, h2 and h3 rows
   * - D1
     - At tt the drain was at 1.92 V, 44% of its peak, when the switch turned on. The stage was hard-switched, with 43% drain efficiency at tt.
     - the specification's sizing of the shunt; PAE margin
     - Tuned with the finite-feed design set on the extracted core (``doc/failures/class_e_turn_on.md``): 150 ohm load, 6.15 nH feed coil, 8.6 ohm of excess reactance. The drain is at 0.92 V, the cascode's knee, at turn-on at tt, and the turn-on loss is 1.7% of the stage's power. pa_steady prints the drain and mid at turn-on, the slope ratio, the stack capacitance and the loss at every corner.
     - pa_steady, the project row turn_on_loss at tt
   * - D2
     - 8.52 dBm and 26.6% PAE at ss_hot on the schematic left nothing for the extracted core.
     - blocks pout and pae extracted
     - On the extracted core at ss_hot: 9.13 dBm and 29.5% PAE. The schematic with the extracted wire loads gives 8.55 dBm and 26.4% there, under the 9.0 dBm and 28% asked of it, because its stack reads 0.8 ohm more than the extracted one. The difference is the nrd and nrs that the kit's xschem symbols give each device and Magic's extraction does not write (``doc/losses.rst``, ``make bench-fingers``).
     - the pout and pae rows at every corner
   * - D3
     - The cascode's width sets both its share of the stack's resistance and most of the shunt capacitance.
     - PAE
     - Swept together with the switch (cascode 500 to 900 um, switch 180 to 260 um) in the schematic design-set search, where a 900 um cascode with a 260 um switch led on PAE at ss_hot. The 700 um and 220 um pair, whose drawn drain capacitance was known, met the turn-on row on the extracted core with 29.5% PAE at ss_hot, so it was kept. The wider pair was not drawn.
     - switch_block and core_block at tt and ss_hot
   * - D4
     - A script wrote the driver and clamp schematics.
     - style
     - The writer is removed. The .sch files are kept by hand, each size's reason beside its device.
     - reading the files
   * - D5
     - pa_steady's vds_peak_v included the start from the operating point.
     - a mismeasured row
     - The peak is taken over the settled window of the last 32 periods. pa_wakeup keeps judging wake-up and power-down.
     - pa_steady, vds_peak_mismatch
   * - D6
     - pa_powerdown's pin currents move with the time step.
     - an unstable figure for pd_current
     - pa_powerdown runs at a fixed step of a 25th of the RF period and averages over 61 whole periods (25 ns) with the RF source running (600 to 625 ns) and again after it stops (650 to 675 ns). It prints each pin's current in both windows (stage, driver, and vdd_aux, which also feeds the sequencer inside the macro). At ff_hot on the extracted core with the routed sequencer, the total is 0.419 uA running and 0.306 uA stopped, against 0.432 and 0.319 uA at a step four times finer; no pin returns current, and the driver's pin still moves by 12 nA with the step (doc/failures/powerdown_transistor_sequencer.md).
     - pa_powerdown at ff_hot, pd_current
   * - E1
     - Probes of v(xdut.xcore.xstage.mid) are lost once pa_core is flat.
     - turns met rows red on the first extracted run
     - gate, cg, mid and trim are ports of pa_core (mid and trim of switch_stage too), labelled in the layout, and every bench probes them at pa's level. pa_steady and pa_wakeup were each run on the extraction and with ``--schematic`` once the layout key was in place.
     - pa_steady and pa_wakeup on the extracted core
   * - E2
     - The CW wire loads are ideal capacitors, which LVS refuses.
     - pa_core's LVS can't pass
     - Every CW instance is marked lvs_ignore, and make netlists each child twice from one .sch (``build/xschem`` with the loads, ``build/xschem/lvs`` without). ``build/lvs/pa_core.spice`` joins the LVS views under spice/pa_core.spice.
     - pa_core.toml's lvs
   * - E3
     - No zero-slope solution above omega C R of 0.70 at 50% duty; the tuning asked could not be reached at 130 ohm.
     - the tuning could not be reached
     - Turn-on is judged by the energy it dumps, held to 2% at tt. The stack's capacitance is read in pa_steady itself by charge balance while the switch is off (0.43 pF at tt extracted). Zero slope is not reached (the drain falls at 21% of its steepest rate at turn-on).
     - pa_steady, turn_on_loss
   * - E4
     - driver_block loaded the driver with a typed copy of the switch; the model would read schematic benches.
     - the driver's power misstated
     - driver_block and clamps_block load the driver with switch_stage itself, running into its output network. core_block (``signoff/pa_core.toml``) measures the stack's on-resistance, the cascode's and the switch's currents against the voltages of the drain, mid and the gate, the capacitance of the drain and of mid, and the driver's power, edges and delay on the extracted core. The model's command bench simulates core_block on the extraction at its own corner and compares itself with pa_steady on the same extraction: -0.20 dB and -1.2 PAE points at tt at the high level, and +0.23 dB at the low level (doc/model_errors.rst, doc/model.rst).
     - core_block, the model bench, model_pout
   * - E5
     - Yosys's write_spice gets the kit cells' port order wrong.
     - pa_powerdown would measure a miswired sequencer
     - ``make seq-flow`` writes the routed sequencer with OpenROAD's write_cdl and the kit's CDL (the flow's own target for 6_final.cdl), and ``jestx.flowreport ports`` checks that every kit cell it instantiates has the port order of the kit's spice netlist before pa_powerdown includes it. pa_powerdown now simulates jestx_macro's extraction, in which the routed sequencer is drawn beside the core and fed from vdd_aux, clock stopped in OFF.
     - ``make seq-flow``, pa_powerdown at ff_hot, pd_current
   * - F1
     - The planted pass-gate fault patched pa.spice's xcore line, which no longer carries the controls once the enable inverters are inside pa_core, and pa_powerdown's routed sequencer was a netlist beside the core.
     - SIGNOFF FAIL after the move; one circuit fault short
     - The second circuit fault is now a slip in the output network, which pa_steady simulates from its netlist: the trap's capacitor copied from the resonator's line (tests/faults/trap_capacitor_copied.patch), caught by the pae row. jestx_macro is listed with its layout in signoff/jestx.toml, and pa_powerdown instantiates it with the output network, so its sequencer is the extracted layout. pd_current on the extracted macro is 0.432 uA at ff_hot.
     - the faults check of jestx.toml; pa_powerdown at ff_hot
   * - F2
     - A switch ground apart from vss shares the p-substrate with every tap and extracts as one net; a shared ground leaves the package's inductance in the switch's return.
     - both drawn cells fail LVS, or the package margin is unfounded
     - One vss net. The switch's source bus is brought out on metal5 as three 10 um pins on the east edge, and pa_package puts one 1 nH, 0.1 ohm bond on each pin as drawn (one on vdd_drv, vdd_aux and rf_in too). With those bonds the worst corner gives 9.10 dBm and 29.8% PAE (ss_hot, against 9.06 dBm and 29.3% with ideal pins), so no separate vss_sw was needed.
     - LVS of pa_core.toml and jestx_macro.toml; pa_package at every corner, package_pout and package_pae
   * - F3
     - The low power level sized at tt falls about 3 dB at ss_hot.
     - blocks a low-level row at ss_hot
     - The small segment was found to saturate over its on-time, so its saturation current, not its resistance, sets the low level (``doc/failures/low_level_segment_saturation.md``): 10 um gave -8.0 dBm at tt on the schematic. It was swept on the schematic at tt, ss_hot and ff_hot and then trimmed on the extracted core together with the step at 1.9 V. The built segment is 50 um in ten 5 um fingers beside a 170 um main segment, 220 um together as before. In the CI run of commit 86453c5 the low level is 6.14 dBm at tt, 5.38 at ss_cold, 3.39 at ss_hot and 5.31 at ff_hot, against 2 to 7 dBm, and the two-packet deck gives a step of 4.48 dB at tt and 5.76 dB at ff_hot at 1.9 V (at least 4 dB). The schematic reads the stack 0.8 ohm high because of the symbols' nrd and nrs, which the extraction writes none of (``doc/losses.rst``), so the schematic search was conservative.
     - pa_steady at level 0 at every corner, pout_low; pa_levels, level_step
   * - F4
     - Splitting only driver_out's last inverter saves half the driver's power and fights its new clamp.
     - blocks the low-level PAE row
     - driver_out is split as a whole in the switch's ratio (34 to 10 fingers, so about 3.4 to 1 where the plan's linear estimate had 20 to 1). The main branch's first inverter is a NAND2 on seg_en, so with seg_en low its output pfet is held off and never meets the main gate's own clamp. The NAND2 lengthened the gate's pulse and raised the turn-on loss to 3.1%, so its pull-down was traded against the turn-on loss and pae_typ on the extracted core (``doc/failures/nand_duty_turn_on.md``), and the small branch against h2 at the low level (``doc/failures/low_level_h2.md``). In the CI run of commit 86453c5 the low level takes 18.3 mW at tt (at most 20 mW), with 21.9% PAE at tt and 15.5% at ss_hot (at least 12%), and the high level keeps 35.18% PAE and 1.89% turn-on loss at tt.
     - pa_steady at both levels; pae_low, power_low, pae_typ, turn_on_loss
   * - F5
     - The macro's additions (ramp and package benches, the grown core's devices, the flat sequencer) push CI past 30 minutes.
     - misses the 30-minute aim
     - The ramp bench is ``make powerup``, outside CI, with its results in doc/powerup.rst. The macro's own row comes from macro_wake, which runs no RF. The decoupling is ten devices of 100 um, so the grown core extracts to 53 devices. The low level adds four pa_steady runs and one two-packet deck (pa_levels) at 1.9 V at tt and ff_hot, which carries both wake-ups and the level change, rather than a wake-up at each level at four corners. The three configurations run side by side. The CI run of commit 86453c5 took 1658 s on 8 cores, with pa_powerdown on the extracted macro the longest run at 931 s (doc/cpu_budget.rst).
     - the CI wall time in doc/cpu_budget.rst
   * - F6
     - At the crossings the low level gave h2 of -24.4 dBc (x_ss_cold_rclow), 8.29 dBm and a 3.96 dB step (x_ff_cold_highv).
     - blocks h2_low, pout_low, level_step
     - Trap at 1.98 f0; the window stays unmet (doc/failures/low_level_crossings.md).
     - signoff/crossing_cases.toml
