Power-up with the RF source running
===================================

The RF source runs from the board's own 1.8 V supply, so it can drive rf_in while vdd_aux, vdd_drv and vdd are still ramping. Below about 1 V the enable inverters on vdd_aux cannot hold the clamps, and any PMOS whose gate or n-well hangs on vdd_aux conducts once rf_in is above that supply. The input pass gate is built so that no junction of rf_in reaches a supply and its PMOS stays off at every level of vdd_aux.

Input pass gate
---------------

The NMOS of the pass gate (M1) is gated by in_pass, which is never above vdd_aux, so it can only pass rf_in up to in_pass less a threshold. The PMOS (M2) carries the high level in normal use. It sits in an n-well of its own tied to rf_in, so its junctions face rf_in alone. Its gate (pass_gate) is driven by an inverter of in_pass whose pull-up is rf_in itself:

- M6 holds pass_gate at 0 while in_pass is high, so the pass gate conducts fully.
- M7, in the n-well of M2 with its source on rf_in, is on whenever in_pass is low, in power-down and at any level of a ramping vdd_aux. pass_gate then follows rf_in down to a threshold, so M2 never sees a gate voltage below its source.

The 0.42 um pull-down on drv_in was widened to 1 um, because the n-well of M2 now couples the rf_in edges into drv_in. In driver_pre the first stage's PMOS is 7.2 um, not 7.8 um, to restore the duty cycle that the new PMOS body moved.

.. list-table::
   :header-rows: 1
   :widths: 10 18 30 42

   * - Device
     - Size (W / L, nf)
     - Drain, gate, source, body
     - Function
   * - M1
     - 2 / 0.15, 1
     - drv_in, in_pass, rf_in, vss
     - pass gate NMOS, unchanged
   * - M2
     - 4 / 0.18, 1
     - rf_in, pass_gate, drv_in, rf_in
     - pass gate PMOS, n-well on rf_in
   * - M6
     - 4 / 0.18, 1
     - pass_gate, in_pass, vss, vss
     - turns M2 on when active
   * - M7
     - 0.42 / 0.15, 1
     - pass_gate, in_pass, rf_in, rf_in
     - ties pass_gate to rf_in unless active, in the n-well of M2
   * - M3
     - 1 / 0.15, 1
     - drv_in, in_clamp, vss, vss
     - pull-down on drv_in, was 0.42 um
   * - driver_pre M2
     - 7.2 / 0.15, 2
     - mid, in, vdd_drv, vdd_drv
     - first-stage PMOS, was 7.8 um

The n-well on rf_in loads the RF source with its junction capacitance, a few femtofarads, which is reactive. An NMOS-only pass gate with the high level restored in driver_pre was tried first and does not toggle the switch gate at ss_cold (doc/failures/nmos_only_input.md). A gate set to vdd_aux in power-down forward-biased the n-well junction of its pull-up (doc/failures/pass_gate_well_junction.md).

Supply-ramp bench
-----------------

benches/pa_powerup.sp ramps every supply (vdd, vdd_drv, vdd_aux and the sequencer's) from 0 to vdd in 1 us and holds it for 100 ns more. The RF source runs from t = 0 at its full 1.8 V, with the tanh edges of pa_powerdown. The routed sequencer (build/flow/pa_seq.cdl from ``make seq-flow``) is powered from the same ramp and held in reset: rst_n and en are low and the clock is stopped. Each pin's current is averaged over 44 windows of 25 ns (61 RF periods), and the bench prints the largest average of each pin and of their sum, the largest current that a pin returns, the average after the ramp, and the peaks of drv_in, the switch gate and the switch's drain (mid).

The ramp alone charges the decoupling of each pin: 10 pF at 1.8 V/us is 18 uA for vdd_drv and vdd_aux, and the board's 10 pF under the feed coil takes the same from vdd. A peak near 20 uA on a pin is therefore the ramp and not the circuit.

The bench runs outside CI, at ss_cold and ff_hot::

    make powerup

It needs the routed sequencer (``make seq-flow``, about 80 s) and the layout, and takes about 15 minutes on 2 cores. benches/pa_powerup.toml includes signoff/jestx.toml and adds the bench, and is kept out of signoff/, because CI runs every configuration there. pa_core is simulated from its extraction (capacitance only), and the sequencer from its routed CDL. The target writes the table below into doc/powerup_figures.rst.

Results
-------

.. include:: powerup_figures.rst

No pin draws more than the ramp's own charging current plus a few tens of microamps, and none returns current to its supply, so the RF source no longer feeds vdd_aux. After the ramp the pins draw their power-down leakage.

With the switch split into segments, the main segment's gate, which the bench probes as the switch gate, stays under 0.21 V through the ramp (0.21 V at ss_cold and 0.11 V at ff_hot). The small segment's gate is not probed. Before the split it rose to 1.09 V at ss_cold and 0.62 V at ff_hot, because the sequencer, held in reset at a low supply, lifts drive_en and gate_en part-way (0.56 V at 595 ns at ss_cold, vdd 1.0 V, seen in a probe run of the same deck), which left gate_clamp at 0.66 V. The main segment is now held by the NAND2 and its own clamp, whose enable seg_en stays low in reset, so a gate_clamp left part-way no longer lets it rise. The cascode gate is at 0 V throughout, because the bias header is off, so the stage draws no current and the thin-oxide drain (mid) stays under 0.16 V.

One figure is a miss against what the circuit should do:

- drv_in reaches 1.09 V at ff_hot in the first RF period, with every supply still at 0 V. The n-well of M2 couples the rf_in edges into drv_in, which nothing holds before vdd_aux rises.
