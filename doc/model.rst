Class-E model
=============

The model (``jestx/model.py``) solves the switch stage and its output network for their periodic steady state. It is used for the records that are too long for CI (supply, temperature and AM-PM) and is held to the extracted core on output power at tt by the row model_pout.

Equations
---------

The drain node holds the stack's charge q(v), the switch's current and the network. Over one period,

  dq(v)/dt + s(t) I_on(v) + i_net(t) = 0,   i_net = sum over k of Y(k f0) V_k exp(j k w t), less Vdd / Rfeed at DC

where s(t) is how far the switch is on (0 to 1), following its gate, and I_on(v) is the current of the fully-on stack. The only DC path is the feed coil, so Y(0) = 1 / Rfeed. Y(f) is the admittance at the drain of the feed coil in parallel with the series resonator, the L-match's series coil and 50 ohm, and the trap arm, each coil with its series resistance for a Q of 12 at f0. The output is the drain's harmonics times the network's transfer to the load.

The equation is written for v at 512 points of one period. The derivative and the network are applied harmonic by harmonic and the switch point by point, so the linear stage (q = C v, I_on = v / Ron) is one real linear system (``scipy.linalg.solve``). The measured q(v) and I_on(v) make it nonlinear, and Newton (``scipy.optimize.root``) starts from the linear solution. Where Newton stalls, the measured curves are blended in from the linear ones in 4 or 16 steps.

The gate is a trapezoid with the measured 10-90% edges, crossing vdd/2 at t = 0 and at the duty cycle. s(t) is the stack's conductance at that gate voltage over its conductance at vdd. Output power, PAE (with the driver's and the bias's supply power, less the input power), H2 and H3 follow from the solution. The output phase is taken from the RF source, so the delays of both driver halves are added to the stage's own phase. AM-PM is the slope of that phase against supply.

Parameters
----------

No figure of an earlier run is typed into the model. ``jestx/modelbench.py`` runs these decks through signoff's header and netlist at the corner of the run, in the run's folder, and reads what they print or write.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Bench
     - Circuit
   * - Ron at 0.1 V, I_on(v) from 0 to vdd, q(v) from a 0 to 7 V ramp at 50 V/ns, gate edges, delay from the RF source to the gate, the whole driver's power
     - core_block, at vdd and 50 mV either side
     - pa_core extracted
   * - Duty cycle, input power
     - driver_block, at vdd and 50 mV either side
     - schematics with wire loads
   * - Conductance against gate voltage (shape only)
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

The ramp measures q(v) at speed because mid, under the cascode, charges only while the cascode conducts. Its small-signal capacitance at a DC bias is 1.78 pF at 0.25 V, where mid follows the drain, against 0.45 pF at vdd. The stack's current saturates near 45 mA at tt, close to the 40 mA peak of the class-E cycle, so Ron alone overstates the output by 0.6 dB.

Comparison with the extracted core
----------------------------------

The same command simulates pa_steady on the extracted core at the corner and prints model.pout_error_db, the model less the transistors. In ``signoff sim signoff/jestx.toml model --corner tt``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Extracted core (pa_steady)
   * - Output power
     - 11.04 dBm
     - 10.86 dBm
   * - PAE
     - 38.4%
     - 35.4%
   * - Supply power
     - 32.8 mW
     - 34.1 mW

The charge is a function of the drain voltage alone, so mid's lag behind the falling drain is not modelled. The model also leaves out the gate's coupling to the drain through the switch and the driver's extra current when the drain swings, so its PAE is about 3 points high. The steps that brought the error from +0.75 dB to +0.18 dB are in ``doc/failures/model_linear_stack.md``. ``doc/model_records.rst`` holds the records over supply and temperature, with the transistor points at each.

Noise floor
-----------

ngspice has no periodic noise analysis, so the floor is an estimate. driver_noise sweeps the RF source to the first inverter's switching threshold (its output equal to its input), runs .noise there with the default solver (Sparse, not KLU) and takes the noise referred to the source at 20 MHz. The bias header is off in that deck, because the kit's fully-on g5v0d10v5 gives negative thermal noise. The same deck checks that a res_high_po resistor makes its 4kTR noise in .noise (ratio 1.00 at tt). A transient gives the input edge's slope at the threshold.

Voltage noise S_v at a crossing of slope dv/dt moves the edge by S_v / (dv/dt)^2 in time and the phase by (2 pi f0)^2 times that, half of it in each sideband. At tt this gives 12.2 nV per root hertz at the input and an edge of 21.7 V/ns, so -164 dBc/Hz at 20 MHz (row noise_floor, stretch, at most -130). Only the first inverter and what lies before it are in the estimate.

Planted fault
-------------

``tests/faults/driver_out_first_nfet.patch`` enters driver_out's first NFET as 8 um where the design has 18 um, in the schematic only. driver_block's duty cycle falls from 50.6% to 36%, the model's output power from 11.04 to 8.75 dBm, and model_pout is missed by 2.1 dB, because pa_steady runs the drawn core. It is a [[fault]] entry of ``signoff/jestx.toml``. The same slip would also fail pa_core's LVS.
