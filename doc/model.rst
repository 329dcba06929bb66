Class-E model
=============

The model (``jestx/model.py``) solves the switch stage and its output network for their periodic steady state. It is used for the records that are too long for CI (supply, temperature and AM-PM) and is held to the extracted core on output power at tt by the row model_pout.

Equations
---------

The stack is two nodes, the drain (v) and mid (m), the node between the thick-oxide cascode and the thin-oxide switch. Over one period,

  dq_d(v)/dt + I_c(v, m) + i_net(t) = 0,   i_net = sum over k of Y(k f0) V_k exp(j k w t), less Vdd / Rfeed at DC

  dq_m(m)/dt - I_c(v, m) + I_s(m, v_g(t)) = 0

where q_d and q_m are the charges of the two nodes, I_c is the cascode's current from the drain into mid at the core's own cascode bias, and I_s is the switch's current at its gate voltage v_g(t). The only DC path is the feed coil, so Y(0) = 1 / Rfeed. Y(f) is the admittance at the drain of the feed coil in parallel with the series resonator, the L-match's series coil and 50 ohm, and the trap arm, each coil with its series resistance for a Q of 12 at f0. The output is the drain's harmonics times the network's transfer to the load.

The equations are written for v and m at 512 points of one period. The derivative and the network are applied harmonic by harmonic, and the tables point by point. The linear stage (one node, q = C v, the switch as its gate share over Ron) is one real linear system (``scipy.linalg.solve``), and damped Newton starts from its drain, with mid at the drain. Where Newton stalls, the measured tables are blended in from the linear switch behind a stiff cascode in 4 or 16 steps.

The gate is a trapezoid with the measured 10-90% edges, crossing vdd/2 at t = 0 and at the duty cycle. Output power, PAE (with the driver's and the bias's supply power, less the input power), H2 and H3 follow from the solution. The output phase is taken from the RF source, so the delays of both driver halves are added to the stage's own phase. AM-PM is the slope of that phase against supply.

We need mid because the cascode charges it while the drain rises. The cascode conducts until mid reaches cg less its threshold (0.84 V at tt in the model, 1.0 V in pa_steady), with the drain already well above mid, so that charge costs power in the cascode's channel. mid then holds its charge while the drain is high and gives it up through the switch at turn-on. A charge that follows the drain alone returns the same charge to the network on the drain's fall, so a one-node model loses neither part. ``doc/failures/model_pae_supply.md`` has the numbers.

Parameters
----------

No figure of an earlier run is typed into the model. ``jestx/modelbench.py`` runs these decks through signoff's header and netlist at the corner of the run, in the run's folder, and reads what they print or write.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Bench
     - Circuit
   * - Ron at 0.1 V, drain capacitance at vdd, I_c(v, m) with the switch off, I_s(m, v_g), the capacitance of the drain and of mid at 2.44 GHz, gate edges, delay from the RF source to the gate, the whole driver's power
     - core_block, at vdd and 50 mV either side
     - pa_core extracted
   * - Duty cycle, input power
     - driver_block, at vdd and 50 mV either side
     - schematics with wire loads
   * - Conductance against gate voltage (shape only, for the linear start)
     - switch_block
     - switch_stage schematic
   * - Coil inductances and resistances, MIM capacitances at the corner's skew, load
     - network_block
     - output_network
   * - Bias current, cascode gate against supply
     - bias_block
     - cascode_bias and pd_clamps schematics
   * - Input noise and edge slope at the threshold
     - driver_noise
     - pa_core extracted, driver_pre inside it

core_block holds mid and the gate of the extracted core through 1 mohm for its tables, and through 1 Tohm otherwise, so the same core gives every figure of the stack. I_c is swept over a drain of 0 to 7 V in 0.1 V steps and a mid of 0 to 2 V in 0.04 V steps, I_s over the same mid and a gate of 0 to 2.1 V in 0.1 V steps, and the model interpolates both bilinearly. The drain's capacitance is taken with mid at 1 V, mid's with the drain at 3 V. In trial solves on the block figures of the tt and ff_hot runs, either bias moved by 0.5 V or more changed the output power by at most 0.03 dB. At tt mid's capacitance is 1.02 pF at 0 V, where the cascode conducts and its gate-source capacitance counts, and 0.57 pF at 2 V.

Comparison with the extracted core
----------------------------------

The same command simulates pa_steady on the extracted core at the corner and prints model.pout_error_db and model.pae_error_pct, the model less the transistors. ``make model-errors`` runs it at tt, ss_hot and ff_hot and writes ``doc/model_errors.rst``. At tt (``make model-errors`` at commit 6043971):

.. list-table::
   :header-rows: 1

   * - Figure
     - Model, high level
     - Extracted core, high level
     - Model, low level
     - Extracted core, low level
   * - Output power
     - 10.67 dBm
     - 10.87 dBm
     - 6.38 dBm
     - 6.16 dBm
   * - PAE
     - 34.0%
     - 35.2%
     - 22.7%
     - 22.0%
   * - Supply power
     - 34.1 mW
     - 34.4 mW
     - 18.7 mW
     - 18.3 mW

Over the three corners the output power at the high level is within 0.20 dB and PAE within 1.3 points. The model's stack dissipates a little more than pa_steady's, so its PAE reads low. The one-node model before it read 2.8 to 5.1 points high (``doc/failures/model_pae_supply.md``).

At the low level the bench simulates core_block, driver_block, switch_block and pa_steady again with the main segment off (level 0), so the stack's tables, the gate's edges and duty and the driver's power are those of the small segment and its branch. The model is held there by the project row model_pout_low (0.5 dB at tt). In the same runs its output power reads 0.22 dB high at tt, 0.13 dB at ss_hot and 0.53 dB at ff_hot, and its PAE 0.7, 0.5 and 1.7 points high. ``doc/model_records.rst`` holds the records over supply and temperature at both levels, with the transistor points at each.

Noise floor
-----------

ngspice has no periodic noise analysis, so the floor is an estimate. driver_noise sweeps the RF source to the first inverter's switching threshold (its output equal to its input), runs .noise there with the default solver (Sparse, not KLU) and takes the noise referred to the source at 20 MHz. The bias header is off in that deck, because the kit's fully-on g5v0d10v5 gives negative thermal noise. The same deck checks that a res_high_po resistor makes its 4kTR noise in .noise (ratio 1.00 at tt). A transient gives the input edge's slope at the threshold.

Voltage noise S_v at a crossing of slope dv/dt moves the edge by S_v / (dv/dt)^2 in time and the phase by (2 pi f0)^2 times that, half of it in each sideband. At tt this gives 12.2 nV per root hertz at the input and an edge of 21.7 V/ns, so -164 dBc/Hz at 20 MHz (row noise_floor, stretch, at most -130). Only the first inverter and what lies before it are in the estimate.

Planted fault
-------------

``tests/faults/driver_out_first_nfet.patch`` enters the input NFET of driver_out's NAND2 as 5 um where the design has 16 um, in the schematic only. In the faults check of the CI run of commit 86453c5, driver_block's duty cycle falls to 26.4%, the model's output power to 3.89 dBm against 10.88 dBm from pa_steady, and model_pout is missed by 7.0 dB, because pa_steady runs the drawn core. It is a [[fault]] entry of ``signoff/jestx.toml``. The same slip would also fail pa_core's LVS.
