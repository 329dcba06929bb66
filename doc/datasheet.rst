jestx datasheet
===============

jestx is a 2.44 GHz class-E power amplifier hard macro on SKY130 for a duty-cycled constant-envelope radio. From a 1.8 V supply it delivers 10.9 dBm into 50 ohm at 35% PAE (driver and bias included), powers down to a fraction of a microamp, and wakes per packet in 250 ns under its own sequencer. A tapered inverter chain switches a thin-oxide nfet_01v8 under a g5v0d10v5 cascode. The drain feeds a parallel-circuit class-E load: a finite feed coil, a series resonator, and an L-match to 50 ohm whose shunt arm is a trap at the second harmonic. The coils have a Q of 12 and lie outside the drawn core.

Block diagram
-------------

::

                        clk  rst_n  en    ready
                         |     |     |      |
               +---------+-----+-----+------+----------------------------------------------+
               |  pa_seq (32 MHz)  --> bias_en, gate_en, drive_en                          |
               |                          |     enable inverters, sky130_fd_sc_hd__inv_2   |
   rf_in ------+--[pass gate]--[driver_pre]--[driver_out]--gate--[switch_stage]--+---------+-- drain --[output_network]-- rf_out
      50 ohm   |     |                            |          |  cg               |         |   feed coil to vdd,
               |  [pd_clamps]---------------------+          +--[cascode_bias]   |         |   series resonator,
               |  pass gate on an n-well of rf_in,              res_high_po,       |         |   L-match with trap
               |  drv_in pull-down, gate clamp, bias header     diode reference   |         |   (off the macro)
               |  10 pF MOS on vdd_drv, 10 pF MOS on vdd_aux                      |         |
               |<------------------------------ pa_core ------------------------->|         |
               +--------------------------------- jestx_macro ------------------------------+

Pins
----

jestx_macro is the hard macro, 189.0 um by 105.9 um. Its abstract, ``build/layout/jestx_macro.lef``, is written by Magic from the drawn macro (``make layout``): every pin on its own metal, all other metal an obstruction.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Metal, edge
     - Function
   * - rf_in
     - input
     - metal5, north
     - 1.8 V square wave at 2.44 GHz from a 50 ohm source, 40 ps edges
   * - drain
     - output
     - metal5, north
     - switch drain, to the off-chip feed coil and series resonator
   * - clk
     - input
     - metal3, east
     - sequencer clock, 32 MHz
   * - en
     - input
     - metal3, east
     - packet enable, active high
   * - level
     - input
     - metal3, east
     - power level of the next packet, 1 high and 0 low
   * - rst_n
     - input
     - metal2, south
     - sequencer reset, active low, asynchronous
   * - ready
     - output
     - metal2, south
     - high once the drive is released
   * - vdd_drv
     - supply
     - metal5, south
     - driver chain
   * - vdd_aux
     - supply
     - metal5, south
     - sequencer, bias, clamps and enable inverters
   * - vss
     - ground
     - metal5, east, three pins
     - one ground net, the switch's source bus brought out for three bonds

The switch stage's supply, vdd, is not a macro pin: it reaches the drain through the off-chip feed coil.

Supplies
--------

Every supply is 1.7 to 1.9 V, over -40 to 85 C. vdd_drv and vdd_aux each carry 10 pF of MOS decoupling inside the macro (five nfet_01v8 of 100 um by 2.5 um), drawn under the cascode gate's bypass MIM. The feed coil's supply needs 10 pF on the board side of the coil. At tt on the extracted core (pa_steady) the switch stage takes 26.3 mW, the driver 7.8 mW, and the bias, clamps and enable inverters 0.05 mW.

Package
-------

pa_steady and pa_wakeup drive the macro's pins from ideal supplies and ground. The package rows (package_pout and package_pae) assume one bond of 1 nH and 0.1 ohm on each of vdd_drv, vdd_aux and rf_in, and one on each of the three vss pins, with no mutual inductance between bonds. The drain's bond is taken as part of the feed coil and resonator, which both land on the drain pad. The package bench (pa_package, extracted core) runs pa_steady's measurement with exactly these bonds, the supply decoupled and the RF source and load returned on the board's ground. In the CI run of commit 09715da it gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Output power
     - PAE
     - Ground bounce, peak to peak
     - Thin-oxide drain-source peak, from the macro's vss
   * - tt
     - 10.65 dBm
     - 35.6%
     - 0.26 V
     - 0.99 V
   * - ss_cold
     - 10.29 dBm
     - 36.9%
     - 0.24 V
     - 0.80 V
   * - ss_hot
     - 9.10 dBm
     - 29.8%
     - 0.20 V
     - 0.83 V
   * - ff_hot
     - 11.06 dBm
     - 33.3%
     - 0.32 V
     - 1.16 V

The three vss bonds cost no output power at ss_hot (9.06 dBm with ideal pins), so the switch needs no ground of its own.

Power-up
--------

While the supplies ramp, the enable inverters cannot yet hold the clamps. The input pass gate's PMOS therefore sits in an n-well of its own on rf_in, with its gate driven from rf_in whenever the pass gate is open, so the running RF source is blocked at every supply level and no junction of rf_in reaches a supply. The supply-ramp bench (``make powerup``, outside CI, doc/powerup.rst) ramps every supply from 0 to vdd in 1 us with the RF source running and the sequencer in reset. On the extracted core at ss_cold and ff_hot no pin draws more than 37 uA averaged over 25 ns, about twice the ramp's own charging of the decoupling, and no pin returns current to its supply. The switch gate still rises to 1.09 V at ss_cold and 0.62 V at ff_hot while the sequencer's enables, held in reset at a low supply, stand part-way up; the bias header is off, so the stage draws no current and the thin-oxide drain stays under 0.16 V.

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

The sequencer's ports are listed below (rtl/pa_seq.sv).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - clock, 32 MHz
   * - rst_n
     - input
     - reset, active low, asynchronous
   * - en
     - input
     - packet enable, active high
   * - level
     - input
     - power level of the next packet, 1 high and 0 low
   * - bias_en, gate_en, drive_en
     - output
     - cascode bias, switch gate and drive enables
   * - seg_en
     - output
     - main segment enable, high with gate_en at the high level
   * - ready
     - output
     - high once the drive is released

level is synchronised by two flip-flops like en. It is sampled when the sequencer leaves OFF and held until it is back in OFF, so a change takes effect at the next packet and never during one. A level that settles at least one clock period before en rises is always taken. At the high level seg_en rises with gate_en and falls with it, which keeps the main segment's drive and gate clamp in the gate-then-drive order above, and at the low level it stays low. rst_n clears seg_en and the held level.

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

The macro's layout (layout/jestx_macro.tcl: pa_core and the routed pa_seq, 189.0 um by 105.9 um; doc/layout.rst):

.. image:: jestx_macro_layout.png
