Core layout
===========

pa_core is drawn by one Magic script, ``layout/pa_core.tcl``, which places the kit's device generators and draws every strap, via and label itself. ``make layout`` writes ``build/layout/pa_core.gds`` and ``make layout-png`` the picture below. Every device size is a variable at the top of the script, and the straps are derived from the geometry that the generator returns, so a new finger count or width needs no other edit.

.. image:: pa_core_layout.png

Floorplan
---------

The core is 138.3 um by 92.5 um (12,788 um\ :sup:`2`). From left to right it holds:

- the four 35.2 um cascode gate bypass MIMs as one 2 by 2 array, with cg joined above the array and vss below it,
- the bias and clamp zone: the two bias diodes side by side, the feed resistor under the thick-oxide diode, the bias header, and the input pass gate with the drv_in pull-down,
- the power column, centred on x = 0: the driver's output rows, the switch, the two cascode rows, and the shunt trim MIMs on top,
- the bleed resistor, right of the cascode and running up to the trim.

The switch is one row of 44 fingers. The cascode is two rows of 35 fingers, placed 2 um above it so that the thick-oxide marker stays clear of the thin-oxide switch. The output inverter of driver_out (its nfet and the 30-finger pfet) sits directly under the switch, beside the gate clamp, and the first inverter sits under the output pair.

Straps and matching
-------------------

Every multi-finger device has its sources on one metal2 bar and its drains on another, each covering half of the finger width, with a via1 column on every contact strip. Metal3 stripes 1 um wide at a 1.6 um pitch run across the switch and cascode rows and alternate between two nets:

- the outer and centre slots carry vss over the switch and drain over the cascode rows, and are joined by metal4 plates (vss over the switch's source bar, drain over the top cascode row),
- the slots between them carry mid from the switch's drain bar up through both cascode rows.

The pattern is symmetric about the centre of the array, so every finger sees the same strap length to its own net.

The switch gate pads, which alternate between the top and bottom of the fingers, are joined on metal1 and metal2 into a gate bus above and below the array and linked at both ends. The driver's output stripes land on the lower bus across most of its length, from under the middle of the array outwards, so every finger switches together. The same bars and links carry cg on the cascode rows, and a metal3 column on their left links joins both rows to the bias.

Guard rings of the driver, the switch, the gate clamp, the thin bias diode and the two pfets of the bias and clamp zone are tied to their body nets through metal. The cascode, the thick diode, the pass nfet and the pull-down reach vss through their rings and the substrate only, since the core has one ground.

Strap resistance
----------------

Extraction is capacitance only, so the resistances below are hand estimates from the drawn geometry. We used sheet resistances of 0.125 ohm/sq for metal1 and metal2 and 0.047 ohm/sq for metal3 and metal4, and 4.5 ohm for each via1 cut and 3.4 ohm for each via2 and via3 cut.

.. list-table::
   :header-rows: 1

   * - Path
     - Geometry
     - Estimate
   * - vss, port to switch sources
     - 7 stripes with about 10 via2 and 10 via3 cuts each, 23 strips with about 6 via1 cuts each
     - 0.17 ohm
   * - mid, switch drains to cascode sources
     - 8 stripes 1 um wide, 7 um to the lower and 20 um to the upper cascode row, 22 plus 36 strips of via1
     - 0.17 ohm
   * - drain, cascode drains to port
     - 9 stripes over 4.7 um bars with 22 via2 cuts each, 36 strips with 14 via1 cuts each
     - 0.05 ohm
   * - switch gate bus
     - two metal2 bars of 0.86 um by 24 um, fed along their length
     - under 1 ohm end to end

The stack's straps add about 0.4 ohm to its on-resistance, 4% of the 9.8 ohm at tt. The stack carries about 60 mA peak and 15 mA dc, under 2 mA dc for each metal3 stripe.

Results
-------

From ``signoff run signoff/pa_core.toml`` on the extracted netlist, capacitance only, with testbench ``benches/core_block.sp``:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_hot
   * - Stack on-resistance (limit 18 ohm)
     - 9.77 ohm
     - 13.51 ohm
     - 11.00 ohm
   * - cg from the core's own bias
     - 1.745 V
     - 1.662 V
     - 1.772 V
   * - Drain capacitance at vdd, gate low
     - 0.504 pF
     - 0.519 pF
     - 0.494 pF
   * - Gate rise time, 10 to 90%
     - 61 ps
     - 74 ps
     - 56 ps
   * - Gate fall time, 90 to 10%
     - 62 ps
     - 78 ps
     - 62 ps
   * - driver_out supply power
     - 6.49 mW
     - 5.74 mW
     - 7.47 mW

The same testbench on the schematic (``signoff sim signoff/pa_core.toml core_block --corner tt --schematic``) gives 10.6 ohm, 0.337 pF, 55 ps and 53 ps, and 5.21 mW. The drawn drain carries 0.17 pF more than the schematic. Most of it is wiring between drain and mid (137 fF), from the interleaved contact strips of the cascode fingers, and a further 45 fF couples the drain to cg. The class-E shunt trim must allow for it.

The same run gives zero DRC errors in both the kit's KLayout deck and Magic's full rules, and an LVS match of 21 devices and 15 ports in the schematic's port order. It also catches the planted layout fault (``tests/faults/trim_plate_open.patch``, which leaves Ctrim1's top plate open) in LVS. Antenna and density rules are not run.
