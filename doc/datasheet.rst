jestx datasheet
===============

jestx is a 2.44 GHz class-E power amplifier hard macro on SKY130 for a duty-cycled constant-envelope radio. From a 1.8 V supply it delivers 10.9 dBm into 50 ohm at 35% PAE (driver and bias included), powers down to a fraction of a microamp, and wakes per packet in 250 ns under its own sequencer. A tapered inverter chain switches a thin-oxide nfet_01v8 under a g5v0d10v5 cascode. The drain feeds a parallel-circuit class-E load: a finite feed coil, a series resonator, and an L-match to 50 ohm whose shunt arm is a trap at the second harmonic. The coils have a Q of 12 and lie outside the drawn core.

Block diagram
-------------

::

               drive_en   gate_en    bias_en           pa_seq (32 MHz)
                  |          |          |
   rf_in --[pass gate]--[driver_pre]--[driver_out]--gate--[switch_stage]--drain--[output_network]--rf_out
      50 ohm   |                                     |          |  cg            feed coil to vdd,
               +--[pd_clamps]------------------------+          +--[cascode_bias]   series resonator,
                  pass gate, drv_in pull-down,                     res_high_po,     L-match with trap
                  gate clamp, bias header                          diode reference, 10 pF MIM
               |<------------------- pa_core ------------------------->|

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - rf_in
     - input
     - 1.8 V square wave at 2.44 GHz from a 50 ohm source, 40 ps edges
   * - rf_out
     - output
     - into 50 ohm
   * - bias_en, gate_en, drive_en
     - input
     - enables from pa_seq, active high
   * - vdd
     - supply
     - switch stage, through the feed coil
   * - vdd_drv
     - supply
     - driver chain
   * - vdd_aux
     - supply
     - bias, clamps and enable inverters
   * - vss
     - ground
     -

pa_seq has the ports clk (32 MHz), rst_n (active low, asynchronous), en, bias_en, gate_en, drive_en and ready, and is supplied from vdd_aux.

Supplies
--------

Every supply is 1.7 to 1.9 V, over -40 to 85 C. Each of vdd and vdd_drv carries 10 pF of MIM decoupling inside pa. At tt on the extracted core (pa_steady) the switch stage takes 26.3 mW, the driver 7.7 mW, and the bias, clamps and inverters 0.05 mW.

Enable sequence
---------------

en is synchronised by two flip-flops. en rising releases the bias on the next clock edge, the switch gate four periods later and the drive one period after that. en falling removes the drive, then the gate and then the bias, one period apart, so the thin-oxide switch is never driven without its cascode biased. OFF is reached within five clock edges of en falling, and the clock must run six periods after en falls. The times below come from pa_wakeup at tt on the extracted core with the sequencer co-simulated (``make datasheet``, run folder ``build/signoff/datasheet_wakeup``), with en rising at 50 ns and falling at 520 ns between clock edges.

.. list-table::
   :header-rows: 1

   * - Event
     - Time after en (ns)
   * - bias_en rises (third clock edge)
     - 91
   * - gate_en rises
     - 216
   * - drive_en rises
     - 247
   * - output within 1 dB of final
     - 248
   * - drive_en falls, after en falls
     - 90
   * - gate_en falls, after en falls
     - 121
   * - bias_en falls, after en falls
     - 152

.. image:: pa_wakeup_envelope.png

Curves
------

Drain, switch gate and output at tt, 1.8 V, 27 C on the extracted core (pa_steady):

.. image:: pa_steady_waveforms.png

Output spectrum over the 32 measured periods of the same run:

.. image:: pa_steady_spectrum.png

Output power and PAE against supply and temperature at tt. The lines are the model (``make model-records``, doc/model_records.rst) and the points pa_steady on the extracted core (``make datasheet``):

.. image:: pa_sweeps.png

Figures and area
----------------

.. include:: datasheet_figures.rst

The core's layout (layout/pa_core.tcl, 166.4 um by 105.9 um; doc/layout.rst):

.. image:: pa_core_layout.png
