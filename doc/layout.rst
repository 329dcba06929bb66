Core layout
===========

pa_core is drawn by one Magic script, ``layout/pa_core.tcl``, which places the kit's device generators and draws every strap, via and label itself. ``make layout`` writes ``build/layout/pa_core.gds`` and ``make layout-png`` the picture below. Every device size is a variable at the top of the script, and the straps are derived from the geometry that the generator returns, so a new finger count or width needs no other edit.

.. image:: pa_core_layout.png

Floorplan
---------

The core is 189.0 um by 105.9 um. Its box runs from x = -124.525 um to 64.485 um and from y = -57.78 um to 48.16 um in the script's coordinates, and ``pa_core.area_um2`` is 20,024 um\ :sup:`2` in ``signoff run signoff/pa_core.toml``. From left to right it holds:

- the four 35.2 um cascode gate bypass MIMs as one 2 by 2 array, with cg joined above the array and vss below it,
- under the array, the ten MOS decoupling capacitors of vdd_drv and vdd_aux,
- the bias and clamp zone: the two bias diodes side by side, the feed resistor under the thick-oxide diode and the bias header,
- the five enable inverters, in one row between the clamp zone and the driver at the height of the bias header,
- the input row under them: the pass gate, the drv_in pull-down and driver_pre, reaching from the clamp zone to the power column, with the pass gate's control pair under the pass gate,
- the power column: driver_out's three rows, the switch row with both segments and their gate clamps, and the cascode with the drain bus on top, centred on x = 0,
- the bleed resistor, right of the cascode, and the shunt trim MIMs above it,
- the vss pad plane right of the stack, above the sequencer keep-out.

The cascode is one row of 70 fingers (57.3 um wide), placed 2 um above the switch row so that the thick-oxide marker stays clear of the thin-oxide switch. The mid bus fills that gap. The switch row and driver_out are described under Switch segments.

The single cascode row costs area. With two rows of 35 fingers the core was 12,788 um\ :sup:`2`, and the wider power column moves the bias zone and the MIM array 14 um further left and the bleed and trim 14 um further right.

Switch segments
---------------

The switch is split into a main segment (170 um in 34 fingers, gate net gate) and a small one (50 um in 10 fingers, gate_small), 220 um together, which is the width of the switch before the split. Both are drawn as separate devices in one row under the cascode, with 5 um fingers like the rest of the switch, so that no finger falls in the widths between 1.5 and 3.5 um that abort ngspice (``doc/failures/nfet_finger_bins.md``). The row holds, from left to right, the small segment's clamp, the small segment, the main segment's clamp and the main segment. Every source in the row lies on one metal3 and metal4 vss plate, every drain strip rises into the one mid bus, and each clamp's drain bar runs on metal2 into the left gate link of its segment. The cascode, the drain bus, the trim and the bleed are as before.

driver_out fills three rows under the switch row, right-aligned so that the keep-out stays where it was. The x ranges are the extents of the placed device cells, guard rings included, in ``build/layout/pa_core.mag``:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices, left to right
     - x (um)
   * - switch row
     - small clamp (4 um), small segment (50 um in 10), main clamp (16 um in 4), main segment (170 um in 34)
     - -24.190 to 13.770
   * - one
     - small output pfet (24 um in 6, L 0.18 um) and nfet (5 um), main output nfet (21 um in 5) and pfet (102 um in 24, L 0.18 um)
     - -15.615 to 14.705
   * - two
     - small first pfet (12 um in 3) and nfet (6 um), NAND input nfet (16 um in 4) and pfet (42 um in 10), NAND seg_en pfet (1 um)
     - -10.365 to 13.225
   * - three
     - NAND seg_en nfet (36 um in 9), under the input nfet
     - -5.145 to 0.845

Each output pair sits under its own segment, and its drain stripes rise through a metal3 gate line between row one and the switch row onto the segment's lower gate bar. The small output nfet lies under the main clamp, so its stripe ends on its line. The small pair is bottom-aligned, so that one metal3 line at its lower gate row joins both gates, and the small first inverter's drains rise onto it. Row two holds every device whose gate is drv_mid, bottom-aligned so that their lower gate bars form one metal2 bar, and the track from the input row lands on the small first pfet's west link. The main pair's gates share one metal3 line (dmid), which the NAND's drains reach on stripes. nand_tail runs on metal3 from the input nfet's source bar down onto the seg_en nfet's drain bar in row three. The NAND's seg_en gates reach down on metal2 to the seg_en line under the driver.

A vss column on metal4 (x = -6.535 um to -3.465 um) rises from the bottom bar through the nfets of rows three to one to the switch row's plate. The main pfets sit on the vdd_drv column as before. The small pfets take vdd_drv from the rail under the input row, on a metal3 column beside the small first pfet and a metal4 plate from it up onto the small output pfet.

Input path
----------

drv_in sits behind the pass gate's 600 ohm and driver_pre's inner node behind its small first inverter, so their capacitance sets the switch gate's duty cycle. Capacitance on rf_in (50 ohm) or on drv_mid (driven by driver_pre's output stage) costs only power. The input row therefore keeps the first two nets short, and the distance from the rf_in pin on the north edge to the driver is carried by rf_in.

The input row lies at the height of the pass gate, from x = -44.7 um to -12.4 um. From left to right it holds the pass pfet and nfet, the drv_in pull-down, a 2 um gap, driver_pre's first inverter (pfet, then nfet), a 3.4 um gap for the enable leads, and its second inverter (pfet, then nfet). One metal3 track, 0.45 um high at y = -19.205 um to -18.755 um, runs over every drain and is cut into three nets:

- drv_in, from the pass gate's drains and the pull-down's drain to the link of the first pfet,
- the inner node, from the first inverter's drains to the link of the second pfet,
- drv_mid, from the second inverter's drains east onto the west gate link of driver_out's second row.

The nfets of driver_pre are contacted on their upper gate row only. The generator alternates the pfets' gate contacts between the two rows at these lengths, so each pfet has one link on its west side, where the track lands, and its upper row runs on into the nfet's. Sources and guard rings are joined by metal3 over the source half, which goes down beside the east ring side to a vss rail on metal4 (y = -26.485 um to -25.485 um, joined to the vss column under driver_out) and a vdd_drv rail on metal3 (y = -31.35 um to -29.85 um, under the NAND's seg_en nfet, joined to the vdd_drv column). The ring sides are tied over the source half only, so no supply metal lies beside the gate links at the track.

rf_in leaves the north edge on its 4.15 um pin, runs down to the pass gate on a 2 um metal5 strap, and lands on the pass gate's rf_in line through a metal4 plate. Most of a long strap's capacitance is at its edges and does not scale with its width, so the narrow strap took only 3 fF off rf_in.

Pass gate
~~~~~~~~~

The pass pfet has an n-well of its own on rf_in, so no junction of rf_in reaches a supply. Its gate, pass_gate, is driven by the control pair, an inverter of in_pass whose pull-up is rf_in:

- the control pfet sits under the pass pfet with its right ring side in line, and the two n-wells are painted into one, 2.14 um by 8.85 um (x = -43.925 um to -41.785 um, y = -24.12 um to -15.27 um),
- the control nfet sits under the pass nfet, its gate link in line with the pass nfet's, so in_pass comes down the one link into both and runs west on metal2 to the control pfet's gate.

Both rings are on rf_in. The pass pfet's ring is tied on its right side over the rf_in half of the device only, where the rf_in line crosses it, and the control pfet's ring and source join it on metal1. No rf_in metal lies beside drv_in's drain bar. The nearest other n-well is the bias header's on vdd_aux, 1.5 um above, against the 1.27 um of the kit's well spacing.

pass_gate is local. The pass pfet's two gate rows are joined by one link on its west side, away from the rf_in and drv_in lines. The control pfet's drain rises onto the lower gate row on metal2, and a metal3 line runs from it east to the control nfet's drain. The control nfet's source and ring go east on metal3 to the pull-down's vss column.

in_clamp now drives only the pull-down, so its metal3 line starts at the pull-down's gate instead of running over the whole pass gate. The vdd_aux column that feeds the bias header and the enable inverters from the vdd_aux pad rises west of the pass gate, between it and the vss trunk, and turns east on metal4 at the header's height. The pull-down and the first pfet are 2 um apart. The 4.5 um first kept there for a drv_in keeper was not needed, and closing it took 0.2 fF off drv_in and added as much to drv_mid.

Wiring capacitance
~~~~~~~~~~~~~~~~~~

The table gives the wiring capacitance of the input nets in the extracted netlist (``signoff extract signoff/pa_core.toml pa_core``), summed over every coupling, apart from the devices. The first column is the core before driver_pre moved into it, with driver_pre's schematic wire loads added, the second is the grown core with driver_pre in the power column, the third is the input row with the previous pass gate (its pfet gated by in_clamp in an n-well on vdd_aux), the fourth is the pass gate on rf_in, and the last is the current layout, with the switch segments at the sizes under Switch segments. The last column was read from the netlist of the current ``build/layout/pa_core.gds``, which ``signoff run signoff/pa_core.toml`` and ``signoff extract`` write alike.

.. list-table::
   :header-rows: 1

   * - Net
     - Before the growth
     - driver_pre in the column
     - Input row
     - Pass gate on rf_in
     - Current layout
   * - drv_in
     - 5.5 fF, and 3 fF of wire load
     - 22.0 fF
     - 8.8 fF
     - 8.2 fF
     - 8.2 fF
   * - driver_pre's inner node
     - 1.5 fF of wire load
     - 21.3 fF
     - 9.4 fF
     - 9.3 fF
     - 9.4 fF
   * - drv_mid
     - 19.0 fF, and 4.5 fF of wire load
     - 32.3 fF
     - 29.5 fF
     - 29.7 fF
     - 30.9 fF
   * - rf_in
     - 4.4 fF
     - 16.3 fF
     - 13.1 fF
     - 17.3 fF
     - 17.3 fF
   * - pass_gate
     -
     -
     -
     - 5.4 fF
     - 5.4 fF

Of drv_in, 2.5 fF now couples to rf_in, the net that drives it through the pass gate, and the part to every other net fell from 7.0 fF to 5.6 fF, because the pass pfet's ring left vdd_aux and in_clamp left the pass gate. rf_in gained the n-well (Magic counts 0.12 fF/um\ :sup:`2` of well to substrate, 2.3 fF here), the control pfet and 1.4 fF to pass_gate, and lost 1.2 fF to vdd_aux and 0.9 fF to in_clamp. Of drv_mid, about 19 fF was driver_out's own gate row. pass_gate couples 2.9 fF to vss, 1.4 fF to rf_in and 0.6 fF to in_pass.

With the switch segments, drv_mid reaches four gates in row two instead of two, on a metal2 bar instead of a metal3 line, and gained 1.2 fF. Its largest couplings are 13.4 fF to vdd_drv and 11.4 fF to vss. The nets inside driver_out read as follows in the same extraction, against the wire loads that the schematic of switch_stage carries for the two gates:

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted wiring
     - Schematic wire load
   * - gate
     - 64.7 fF
     - 50 fF
   * - gate_small
     - 23.7 fF
     - 25 fF
   * - dmid, the NAND's output
     - 47.4 fF
     -
   * - mid_small
     - 21.6 fF
     -
   * - nand_tail
     - 17.6 fF
     -

The two gates couple mostly to vss (28.3 fF and 12.8 fF) and vdd_drv (22.6 fF and 5.8 fF), and 5.8 fF and 2.0 fF to mid. dmid couples 24.5 fF to vdd_drv and 7.1 fF to gate, and nand_tail 11.4 fF to vss and 3.4 fF to dmid.

Results of the input path
~~~~~~~~~~~~~~~~~~~~~~~~~

From ``signoff sim signoff/jestx.toml pa_steady --corner tt,ss_hot,ff_hot --samples 0`` on the extracted core, with the pass gate on rf_in and before the switch was split. The figures with the segments are under Results. The duty cycle is the fraction of the last 32 periods that the switch gate spends above half its peak.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_hot
   * - Output power
     - 10.89 dBm
     - 9.06 dBm
     - 11.06 dBm
   * - PAE
     - 35.56%
     - 29.34%
     - 32.06%
   * - Input power
     - -9.51 dBm
     - -9.31 dBm
     - -9.48 dBm
   * - Driver supply power
     - 7.83 mW
     - 6.73 mW
     - 9.14 mW
   * - Switch gate duty cycle
     - 51.0%
     - 53.0%
     - 50.3%

With the previous pass gate and a 7.8 um first pfet in driver_pre, the same bench gave 10.77 dBm, 35.03% PAE and a duty cycle of 49.7% at tt, 9.05 dBm, 29.18% and 52.9% at ss_hot, and 10.92 dBm, 31.43% and 49.2% at ff_hot, with about 1 dB more input power. The longer on-time raised the turn-on loss at tt from 1.80% to 1.98%, against its limit of 2%.

We reran the bench's tt deck with the extracted netlist edited. Each fF from drv_in to ground takes 0.13 points off the duty cycle, 0.05 points off the PAE and 0.027 points off the turn-on loss, so 1 fF less on drv_in would gain PAE but put the turn-on loss over its limit. Taking the 4.3 fF that rf_in gained off it again changed no figure.

In power-down, pa_powerdown on the extracted macro at ff_hot gives 0.44 uA of supply current and 15.3 uW from the running RF source, with drv_in held at 0.13 V and the main gate at 3 uV (CI run of commit 86453c5).

Before the growth the bench gave a duty cycle of 50.6% at tt and 53.8% at ss_hot, 10.86 dBm, 35.43% and -9.3 dBm of input power at tt. With driver_pre in the power column it gave 47.9%, 53.6%, 10.52 dBm, 33.75% and -6.5 dBm.

Sequencer keep-out
------------------

pa_seq is placed in the lower right corner by the macro's script. A 48 um square from x = 16.485 um to 64.485 um and from y = -57.78 um to -9.78 um holds no geometry on any layer, wells included, and its right and bottom sides lie on the core's box. Along its west side are the parts that the sequencer reaches:

- the four enables, on metal3 lines that end on the square's west side,
- a vss bar and a vdd_aux bar on metal4, 2 um wide, from the bottom edge up to y = -21.85 um. The sequencer's VDD and VSS are joined to them by metal5 straps with via4 on the bar of their own net only, so a strap may cross the other bar. The vdd_aux bar is the nearer one.

Nothing of the core is drawn on metal5 within reach of these straps.

Enable inverters and decoupling
-------------------------------

The enable inverters are the kit's sky130_fd_sc_hd__inv_2, abutted in one row between two sky130_fd_sc_hd__tapvpwrvgnd_1 cells, which tie the row's n-well to vdd_aux and the substrate to vss. From west to east they invert drive_en, in_clamp, bias_en, gate_en and seg_en. Their inputs and outputs are taken off the local interconnect on metal2. in_clamp runs down onto the pull-down's gate line and on into the second inverter, in_pass over the header and down the pass nfet's gate link to the control pair, and bias_en_b onto the header's gate link on metal3. gate_clamp rises straight into the small clamp's lower gate bar. main_clamp rises beside row one, runs east on metal2 just above it and goes up the main clamp's gate link. VPWR joins the header's vdd_aux plate on metal4, and VGND rises on metal4 onto the switch row's vss plate.

The enables run from the keep-out on metal3 under the driver, rise on metal2 through the gap between driver_pre's two inverters, and reach the inputs on metal3 lines above the input row. Within the row they cross only the inner node's track, and no lead runs beside a gate link of driver_pre. The seg_en inverter lies over the other leads, so its input crosses to its lead on a metal3 line just under the inverter row. The seg_en line also feeds the NAND's two seg_en gates, on metal2 risers from under the driver.

The ten MOS capacitors (nfet_01v8, 100 um by 2.5 um in five fingers) sit in three rows under the bypass array: four on vdd_drv, four on vdd_aux, and one of each. The array holds only metal3, capm and metal4, so the capacitors use diffusion, poly, metal1 and metal2 beneath it and cost no area. Each row's gate bars form two metal2 rails of its supply. Sources, drains and rings are joined by three metal1 bars across the fingers of each row, which run out to the vss trunk beside the array. The vdd_drv and vdd_aux rails leave the array at its lower right and run east under the clamp zone and the driver, vdd_drv to a metal4 column under the NAND's input pfet and vdd_aux to its join bar, with a plate under the vdd_aux pad on the way.

Pins
----

Every port is labelled in the top cell, and the port numbers follow the schematic's order. rf_in and drain leave on the north edge, which faces the off-chip coils. Boxes are in um in the script's coordinates, as the pin shapes in ``build/layout/pa_core.gds`` give them.

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal
     - Edge
     - Width
     - Box (x0, y0, x1, y1)
   * - rf_in
     - metal5
     - north
     - 4.15 um
     - -42.5, 44.16, -38.35, 48.16
   * - drain
     - metal5
     - north
     - 8 um
     - -4.0, 40.16, 4.0, 48.16
   * - bias_en
     - metal3
     - keep-out, west side
     - 0.6 um
     - 15.485, -41.08, 16.485, -40.48
   * - gate_en
     - metal3
     - keep-out, west side
     - 0.6 um
     - 15.485, -39.58, 16.485, -38.98
   * - drive_en
     - metal3
     - keep-out, west side
     - 0.6 um
     - 15.485, -42.58, 16.485, -41.98
   * - seg_en
     - metal3
     - keep-out, west side
     - 0.6 um
     - 15.485, -38.08, 16.485, -37.48
   * - vdd_aux
     - metal5
     - south
     - 10 um
     - -45.505, -57.78, -35.505, -53.78
   * - vdd_aux
     - metal4
     - keep-out, west side (join bar)
     - 2 um
     - 14.385, -25.85, 16.385, -21.85
   * - vdd_drv
     - metal5
     - south
     - 10 um
     - 1.485, -57.78, 11.485, -53.78
   * - vss
     - metal5
     - east
     - 11 um
     - 54.485, -9.28, 64.485, 1.72
   * - vss
     - metal5
     - east
     - 11 um
     - 54.485, 3.72, 64.485, 14.72
   * - vss
     - metal5
     - east
     - 11 um
     - 54.485, 16.72, 64.485, 27.72
   * - vss
     - metal4
     - keep-out, west side (join bar)
     - 2 um
     - 11.985, -25.85, 13.985, -21.85
   * - gate
     - metal3
     - inside
     - 
     - -4.48, -4.75, 14.03, -3.85
   * - gate_small
     - metal3
     - inside
     - 
     - -14.94, -4.75, -8.43, -3.85
   * - cg
     - metal4
     - inside
     - 
     - -124.525, 18.62, -29.165, 19.82
   * - mid
     - metal3
     - inside
     - 
     - -27.81, 3.45, 27.81, 5.65
   * - trim
     - metal4
     - inside
     - 
     - 30.57, 40.84, 34.47, 47.76
   * - drv_in
     - metal3
     - inside
     - 
     - -43.1, -19.205, -34.875, -18.755

The join bars run from the south edge up to y = -21.85 um. The labels give only their top 4 um. The three vss pads are one metal5 plane, which reaches the switch row's source plate along a metal5 strip over the whole row (y = -2.34 um to -0.14 um) with via4 along its length. The drain pad is a metal5 strap from the drain bus up to the north edge. rf_in rises from its metal3 line at the pass gate on a metal4 plate and a 2 um metal5 strap over the clamp zone, which widens to 4.15 um in the pin. The vdd_drv pad lies on the metal4 column that feeds driver_pre and the decoupling rail, and the vdd_aux pad on the plate where the vdd_aux rail meets the column up to the bias header.

Straps and matching
-------------------

The switch and the cascode are strapped as a comb, so that drain and mid never run side by side or cross above the fingers:

- every cascode drain strip leaves upwards on its own metal2 strip (0.4 um wide, a via1 column over the upper half of the finger) into the drain bus, 2 um of metal3 and metal4 along the top of the row,
- every cascode source strip leaves downwards the same way into the mid bus, metal2 and metal3 between the two devices,
- every switch drain strip leaves upwards on a metal2 strip (0.26 um wide, the finger pitch allows no more) into the same mid bus,
- the switch sources share a metal2 bar over the lower half of the fingers, covered by a metal3 and a metal4 plate that carry vss.

The pattern is the same for every finger, so every finger sees the same strap length to its own net. Along the mid bus the outer cascode fingers lie up to 15 um beyond the ends of the switch row, which adds under 0.1 ohm to their path.

The cascode is contacted on its mid side only, so no cg metal lies between the drain strips and the drain bus. Its gate row is a metal1 bar, fed by a metal3 line with a via stack between every pair of mid strips, and a metal3 column on the left links it to the bias. Note that one-sided contacts raise the cascode's distributed poly resistance about four times over contacts at both ends. Extraction is capacitance only, so the benches do not see this.

The switch gate pads alternate between the top and bottom of the fingers. The bottom pads are joined on metal1 and a metal2 bar, on which the driver's output stripes land across most of its length. The top pads are joined on a metal1 bar that the mid strips cross, and it is fed at both ends, beyond the outer source strips, from metal2 links to the bottom bar. Both segments are strapped this way, and each clamp's drain bar runs on metal2 into the west link of its segment.

Every guard ring is tied to its body net through metal. The cascode ring sides go down to the switch's vss plate on metal4 columns, and the thick-oxide bias diode joins the left column. The pass nfet and the pull-down have their ring sides joined under the pull-down's source on metal1, because their gate bars and the rf_in and drv_in straps cover the ring sides on metal2 and metal3. The pass pfet and the control pfet have their rings on rf_in, as described under Input path. The NAND's input nfet, whose source bar is nand_tail, has its ring tied on its west side only, clear of the nand_tail piece over the source bar.

Strap resistance
----------------

Extraction is capacitance only, so the resistances below are hand estimates from the drawn geometry. We used sheet resistances of 0.125 ohm/sq for metal1 and metal2 and 0.047 ohm/sq for metal3 and metal4, and 4.5 ohm for each via1 cut and 3.4 ohm for each via2 and via3 cut.

.. list-table::
   :header-rows: 1

   * - Path
     - Geometry
     - Estimate
   * - drain, cascode drains to port
     - 35 strips with 14 via1 and 5 via2 cuts each, about 3 um of metal2 each, a 2 um by 57 um metal3 and metal4 bus with 552 via3 cuts
     - 0.11 ohm
   * - mid, cascode sources
     - 36 strips with 14 via1 cuts each, about 3 um of metal2 each, a 2.6 um metal2 and metal3 bus
     - 0.07 ohm
   * - mid, switch drains
     - 22 strips (17 of the main segment, 5 of the small one) with 7 via1 cuts each, about 2.5 um of metal2 each
     - 0.09 ohm
   * - vss, port to switch sources
     - 24 strips (18 and 6) with 7 via1 cuts each, a metal2 bar in each segment, under metal3 and metal4 plates along the whole switch row with 325 via2 and 485 via3 cuts
     - 0.06 ohm
   * - main gate bus, bottom
     - a metal2 bar of 0.86 um by 19.6 um, fed along its length
     - under 1 ohm end to end
   * - main gate bus, top
     - a metal1 bar of 0.26 um by 16.7 um, fed at both ends
     - 2.0 ohm from an end to the centre

The strip and cut counts were taken from ``build/layout/pa_core.gds``. The stack's straps add about 0.33 ohm to its on-resistance, 3% of the 9.8 ohm at tt. The stack carries about 60 mA peak and 15 mA dc, which is 0.43 mA dc on each cascode drain strip and 0.68 mA dc on each switch drain strip. The main segment's top gate bar feeds 17 fingers whose own poly resistance is far higher, so it does not skew their switching.

Drain capacitance
-----------------

The class-E stage must see as little drain capacitance as possible. The previous layout strapped both devices with metal3 stripes at a 1.6 um pitch that alternated between drain and mid over the cascode rows, under a metal4 drain plate that crossed the mid stripes. The comb removed that coupling. The table gives the drain's wiring capacitance in the extracted netlist (``signoff extract signoff/pa_core.toml pa_core``), apart from the devices, for the interleaved stripes, for the comb as first drawn and for the current layout.

.. list-table::
   :header-rows: 1

   * - Drain to
     - Interleaved stripes
     - Comb
     - Current layout
   * - mid
     - 137.1 fF
     - 74.3 fF
     - 74.4 fF
   * - cg
     - 45.2 fF
     - 34.5 fF
     - 34.6 fF
   * - vss
     - 8.3 fF
     - 14.5 fF
     - 18.7 fF
   * - trim
     - 5.1 fF
     - 5.1 fF
     - 5.1 fF
   * - total
     - 195.7 fF
     - 128.4 fF
     - 132.8 fF

The remaining coupling to mid and cg lies mostly inside the generated device, between the full-length metal1 and local interconnect strips of neighbouring fingers and the poly gates between them, which the straps cannot reach. The drain bus adds some coupling to vss through the guard ring under it. The current layout couples 4.2 fF more to vss than the comb as first drawn, and where that coupling lies was not traced.

With the testbench on the extracted core at tt (``signoff sim signoff/pa_core.toml core_block --corner tt``), the drain capacitance fell from 0.504 pF to 0.453 pF, against 0.337 pF on the schematic. The switch gate's wiring fell from 82.4 fF to 80.1 fF and the driver's supply power from 6.49 mW to 6.46 mW, against 5.21 mW on the schematic. Most of the rest of the gate's wiring is in the driver's own output stripes. The class-E load was then tuned on the extraction, and the wire loads of switch_stage were back-annotated from it (130 fF on the drain, 110 fF on mid and 64 fF on the gate), so the schematic figures quoted here are those of the schematic before that change. Since the split the schematic carries 50 fF on gate and 25 fF on gate_small.

Results
-------

The spec check of ``signoff run signoff/pa_core.toml`` runs testbench ``benches/core_block.sp`` on the extracted netlist of the current core, capacitance only, at the high level (level 1), where seg_en is high and both segments switch. The bench drives the core from rf_in through the whole driver. The figures below are read from that run's logs.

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
     - 0.457 pF
     - 0.471 pF
     - 0.447 pF
   * - Gate rise time, 10 to 90%
     - 66 ps
     - 80 ps
     - 60 ps
   * - Gate fall time, 90 to 10%
     - 64 ps
     - 80 ps
     - 63 ps
   * - Driver supply power, driver_pre and driver_out
     - 7.95 mW
     - 6.77 mW
     - 9.32 mW
   * - Delay from rf_in to the switch gate
     - 265 ps
     - 315 ps
     - 229 ps

The row core_ron is judged at the high level. The two segments together are 220 um, as the switch was before the split, and the stack reads 9.77 ohm at tt as it did then. With the first sizes of the split (small segment 55 um, NAND nfets 20 um and 40 um) the same bench gave 9.69 ohm, 8.20 mW of driver power and 255 ps of delay at tt. The low level (level 0, main gate clamped) is not part of that run, so no core_block figures of it are given here.

The driver was sized against the turn-on loss with pa_steady at tt on the extracted core, and those runs are listed in ``doc/failures/nand_duty_turn_on.md`` (Main branch's NAND2 lengthened the switch gate's pulse, section Fix). Its last row is the current layout, with a turn-on loss of 1.89% (limit 2%) and 35.18% PAE at the high level. The first sizes of the split gave 3.13% and 35.30%, and the core before the split 35.56% PAE. No other pa_steady figures of the current layout are given here.

``signoff run signoff/pa_core.toml`` on the current layout passes with zero DRC errors in both the kit's KLayout deck and Magic's full rules, an LVS match of 65 devices and 15 ports in the schematic's port order, 1622 fF of wiring capacitance in the extraction and core_ron at 13.5 ohm at ss_hot. The planted layout fault (``tests/faults/trim_plate_open.patch``, which leaves Ctrim1's top plate open) is caught in LVS. Antenna and density rules are not run.

Hard macro
----------

jestx_macro is the block that the SoC places. It holds pa_core and the routed sequencer, pa_seq from ``make seq-flow``, in the 48 um square that the core leaves clear at its lower right corner. ``layout/jestx_macro.tcl`` builds it in ``build/layout`` after the core (``make layout``) and writes ``jestx_macro.gds`` and its abstract, ``jestx_macro.lef``, in which every pin is on its own metal and all other metal is an obstruction.

.. image:: jestx_macro_layout.png

The floorplan is the core's own, with the sequencer added:

- pa_seq, 43.82 um wide, is mirrored east-west, with its lower right corner on the core's. Its enable outputs and ready face the core across a 4.18 um channel, and clk, en, level and rst_n lie on the macro's edges.
- bias_en, gate_en, drive_en and seg_en leave the sequencer on metal3, each to its own metal2 track in the channel at a 0.7 um pitch, and reach the core's pins on the keep-out's west side on metal3. ready runs down the fifth track to the south edge.
- The sequencer's metal5 straps are carried west over the core's metal4 join bars, VDD onto vdd_aux and VSS onto vss, with a via4 on each bar of the same net.
- Every core pin is found from the core's labels when the script runs, so a redrawn core needs no edit here as long as its pins keep their sides.

The sequencer keeps the flow's placement and routing, but its standard cells are the kit's own layouts and not the flow's copies. The flow's copy of clkdlybuf4s15_1, which the flow puts on every port, fails licon.8a in Magic's full rules.

The macro's box is the core's, 189.01 um by 105.94 um, as the SIZE of ``jestx_macro.lef`` gives it (jestx_macro.area_um2 = 20,024).

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal
     - Edge
   * - clk, en, level
     - metal3
     - east
   * - rst_n, ready
     - metal2
     - south
   * - rf_in, drain
     - metal5
     - north
   * - vdd_aux, vdd_drv
     - metal5
     - south
   * - vss (three pins)
     - metal5
     - east

In the CI run of commit 86453c5, ``signoff run signoff/jestx_macro.toml`` gives zero DRC errors and an LVS match of 923 devices and 10 ports, against the core's LVS netlist, the sequencer's CDL and ``spice/jestx_macro.spice``, and catches the planted fault (``tests/faults/macro_enable_open.patch``, which leaves gate_en unwired) in LVS.

The testbench ``benches/macro_wake.sp`` runs the extracted macro with no RF, supplies at vdd, rst_n released at 20 ns, en raised at 40 ns and ten 32 MHz clock pulses, on a fixed 0.25 ns step. The project row is the cascode gate when ready rises, between 1.55 V and 1.78 V. The bench holds level high and checks that seg_en rises within a nanosecond of gate_en. The figures below are from ``signoff run signoff/jestx_macro.toml`` in the CI run of commit 86453c5, on the extracted macro with level and seg_en wired:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_hot
   * - bias_en rises
     - 110.4 ns
     - 110.8 ns
     - 110.2 ns
   * - gate_en rises
     - 235.4 ns
     - 235.9 ns
     - 235.2 ns
   * - seg_en rises
     - 235.7 ns
     - 236.2 ns
     - 235.5 ns
   * - drive_en rises
     - 266.7 ns
     - 267.2 ns
     - 266.5 ns
   * - ready rises
     - 266.5 ns
     - 267.0 ns
     - 266.4 ns
   * - cg when ready rises
     - 1.744 V
     - 1.654 V
     - 1.772 V
   * - cg at 325 ns
     - 1.745 V
     - 1.661 V
     - 1.772 V
