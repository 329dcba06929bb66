jestx datasheet
===============

jestx is a 2.44 GHz class-E power amplifier hard macro on SKY130 for a duty-cycled constant-envelope radio. From a 1.8 V supply it delivers 10.9 dBm into 50 ohm at 35% PAE (driver and bias included) at its high level, or 6.2 dBm from 18.3 mW at its low level, draws 0.44 uA in power-down at the fast corner and 85 C, and wakes per packet in 250 ns under its own sequencer. A tapered inverter chain switches a thin-oxide nfet_01v8 under a g5v0d10v5 cascode. The drain feeds a parallel-circuit class-E load: a finite feed coil, a series resonator, and an L-match to 50 ohm whose shunt arm is a trap at the second harmonic. The coils have a Q of 12 and lie outside the drawn core.

Block diagram
-------------

::

                        clk  rst_n  en  level  ready
                         |     |     |    |     |
               +---------+-----+-----+------+----------------------------------------------+
               |  pa_seq (32 MHz)  --> bias_en, gate_en, drive_en, seg_en                  |
               |                          |     enable inverters, sky130_fd_sc_hd__inv_2   |
   rf_in ------+--[pass gate]--[driver_pre]--[driver_out]--gate--[switch_stage]--+---------+-- drain --[output_network]-- rf_out
      50 ohm   |     |                            |          |  cg               |         |   feed coil to vdd,
               |  [pd_clamps]---------------------+          +--[cascode_bias]   |         |   series resonator,
               |  pass gate on an n-well of rf_in,              res_high_po,       |         |   L-match with trap
               |  drv_in pull-down, two gate clamps, bias header diode reference |         |   (off the macro)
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
     - sequencer reset, active low, asynchronous, held low until every supply is up (Power-up)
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

Every supply is 1.7 to 1.9 V, over -40 to 85 C. vdd_drv and vdd_aux each carry 10 pF of MOS decoupling inside the macro (five nfet_01v8 of 100 um by 2.5 um), drawn under the cascode gate's bypass MIM. The feed coil's supply needs 10 pF on the board side of the coil. At tt on the extracted core (pa_steady, ``signoff run signoff/jestx.toml`` at commit 8aa957f) the switch stage takes 26.4 mW at the high level, the driver 8.0 mW, and the bias, clamps and enable inverters 0.05 mW. At the low level the stage takes 15.4 mW and the driver 2.9 mW, 18.3 mW in all.

In power-down the macro draws 0.44 uA at ff_hot, the corner at which the specification states the current (pa_powerdown, extracted macro, clock stopped, RF source running). The figure is taken 250 ns after en falls, while the cascode gate's bypass is still discharging. At the slow corner and 85 C the macro leaks more, through the pfet_01v8_hvt devices of 0.42 um by 0.5 um in the routed sequencer's three dlygate4sd3_1 cells, and no bench runs power-down at that corner.

Power levels
------------

The switch is split into a 170 um main segment and a 50 um small segment under the one 700 um cascode, so the drain's capacitance and the class-E tuning are the same at both levels. driver_out is split in the same ratio. At the high level (level 1) both segments switch. At the low level (level 0) the main segment's gate is held at vss by its own clamp and its branch of the driver is stopped by a NAND2 on seg_en, so only the small segment and its branch switch. The small segment saturates over most of its on-time, so the low level follows its saturation current. The level is taken by the sequencer when a packet starts (Enable sequence, below).

PAE is the output power less the power that the 50 ohm source delivers into rf_in (-9.5 dBm at tt), over the supply power of vdd, vdd_drv and vdd_aux. The source's available power is not used. The figures below are pa_steady on the extracted core in ``signoff run signoff/jestx.toml`` at commit 8aa957f, at each corner's own supply and temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pout high (dBm)
     - PAE high (%)
     - Supply high (mW)
     - Pout low (dBm)
     - PAE low (%)
     - Supply low (mW)
     - H2 low (dBc)
     - H3 low (dBc)
   * - tt
     - 10.87
     - 35.19
     - 34.4
     - 6.16
     - 21.97
     - 18.3
     - -40.9
     - -36.3
   * - ss_cold
     - 10.37
     - 36.35
     - 29.7
     - 5.38
     - 22.12
     - 15.1
     - -35.5
     - -38.2
   * - ss_hot
     - 8.96
     - 28.69
     - 27.0
     - 3.38
     - 15.49
     - 13.3
     - -38.3
     - -39.3
   * - ff_hot
     - 11.10
     - 31.89
     - 40.1
     - 5.35
     - 16.69
     - 19.9
     - -28.7
     - -34.3

The two-packet bench (pa_levels, 1.9 V, sequencer co-simulated, a packet at the high level and then one at the low level) gives a step of 4.45 dB at tt and 5.73 dB at ff_hot, and the thin oxide's peak through both wake-ups and the level change is 1.19 V at tt and 1.31 V at ff_hot. At the crossing of the fast process, 1.9 V and -40 C with low passives, the step is 3.89 dB and the low level 8.37 dBm, both outside their rows and listed as open (doc/crossings.rst). Each wake-up takes 248 to 250 ns at either level.

Package
-------

pa_steady and pa_wakeup drive the macro's pins from ideal supplies and ground. The package rows (package_pout and package_pae) assume one bond of 1 nH and 0.1 ohm on each of vdd_drv, vdd_aux and rf_in, and one on each of the three vss pins, with no mutual inductance between bonds. The drain's bond is taken as part of the feed coil and resonator, which both land on the drain pad. The package bench (pa_package, extracted core) runs pa_steady's measurement with exactly these bonds, the supply decoupled and the RF source and load returned on the board's ground. At the high level, in ``signoff run signoff/jestx.toml`` at commit 8aa957f, it gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Output power
     - PAE
     - Ground bounce, peak to peak
     - Thin-oxide drain-source peak, from the macro's vss
   * - tt
     - 10.62 dBm
     - 35.2%
     - 0.25 V
     - 0.98 V
   * - ss_cold
     - 10.31 dBm
     - 36.6%
     - 0.23 V
     - 0.79 V
   * - ss_hot
     - 9.03 dBm
     - 29.2%
     - 0.19 V
     - 0.82 V
   * - ff_hot
     - 11.05 dBm
     - 32.9%
     - 0.31 V
     - 1.15 V

The three vss bonds cost no output power at ss_hot (8.96 dBm with ideal pins), so the switch needs no ground of its own. The package bench runs at the high level only.

Power-up
--------

While the supplies ramp, the enable inverters cannot yet hold the clamps. The input pass gate's PMOS therefore sits in an n-well of its own on rf_in, with its gate driven from rf_in whenever the pass gate is open, so the running RF source is blocked at every supply level and no junction of rf_in reaches a supply. The supply-ramp bench (``make powerup``, outside CI, doc/powerup.rst) ramps every supply from 0 to vdd in 1 us with the RF source running and the sequencer in reset. On the extracted core at ss_cold and ff_hot no pin draws more than 30 uA averaged over 25 ns, under twice the ramp's own charging of the decoupling, and no pin returns current to its supply (``make powerup`` at commit d88c443). The main segment's gate stays under 0.21 V (0.11 V at ff_hot), held by its NAND2 and its own clamp while seg_en is low in reset. The bias header is off, so the stage draws no current and the thin-oxide drain stays under 0.16 V.

rst_n must be held low until every supply is up. rtl/pa_seq.sv sends every unused state code to OFF, but the routed sequencer encodes its six states one-hot (six state flops in the flow's netlist), and from the code with no state flop set it never leaves, so en is ignored and the amplifier never wakes until rst_n is asserted. With rst_n held low while the supplies ramp, that code can't be reached.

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

Output power and PAE against supply and temperature at tt, at both levels. The lines are the model (``make model-records``, doc/model_records.rst) and the points pa_steady on the extracted core at each level (``make datasheet``):

.. image:: pa_sweeps.png

Figures and area
----------------

.. include:: datasheet_figures.rst

The macro's layout (layout/jestx_macro.tcl: pa_core and the routed pa_seq, 189.0 um by 105.9 um; doc/layout.rst):

.. image:: jestx_macro_layout.png
