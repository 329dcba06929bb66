# jestx

jestx is a 2.44 GHz class-E power amplifier hard macro on SKY130 for a duty-cycled constant-envelope radio SoC. It delivers about 10.9 dBm into 50 ohm from a 1.8 V supply at its high level and 6.2 dBm from 18 mW at its low level, draws 0.44 uA in power-down at the fast corner and 85 C, and wakes per packet in 250 ns under its own sequencer. A tapered inverter chain switches a thin-oxide nfet_01v8 under a g5v0d10v5 cascode. The drain feeds a parallel-circuit class-E load: a finite feed coil that resonates the cascode's own drain capacitance, a series resonator, and an L-match whose shunt arm is a trap at the second harmonic. The SoC places one cell, jestx_macro, 189.0 um by 105.9 um, which holds every on-chip part; the coils are off the macro.

```
       clk  rst_n  en  level  ready
 +------|----|-----|----|------|-------------------------------------------------------------+
 |  [pa_seq, 32 MHz] --> bias_en, gate_en, drive_en, seg_en --> [enable inverters]           |
 |                                                                                           |
 |  rf_in --[pass gate]--[driver_pre]--[driver_out]--gate, gate_small--[switch_stage]--drain |
 |             |                          |                 |  cg                             |
 |          [pd_clamps]-------------------+                 +--[cascode_bias]                 |
 |          pass gate on an n-well of rf_in,                   res_high_po, diode reference,  |
 |          drv_in pull-down, two gate clamps, bias header     10 pF MIM                      |
 |          10 pF MOS decoupling on vdd_drv and on vdd_aux                                     |
 |  |<---------------------------- pa_core ------------------------------->|                 |
 +------------------------------------------------- jestx_macro -----------------------------+
     drain --[output_network, off the macro: feed coil to vdd, series resonator, L-match with trap]-- rf_out
```

## Results

doc/datasheet.rst is the datasheet: the pins, the package, power-up, the enable sequence, the curves, the area, and every row of the specification with its limit, value, corner, source (model, schematic, extracted core or extracted macro) and the run that made it, tabled by `make datasheet-figures` from the reports of the last `signoff run`. The figures below come from `signoff run` on signoff/jestx.toml, signoff/pa_core.toml and signoff/jestx_macro.toml at commit 8aa957f, the same reports that doc/datasheet_figures.rst tables, with signoff/crossing_cases.toml. pa_steady, pa_wakeup and pa_package simulate pa_core's Magic extraction (capacitance only), which holds the driver, the stack, the bias, the clamps, the enable inverters and the decoupling, with the output network from its netlist. pa_powerdown simulates the extraction of the whole macro, the routed sequencer included. Block benches simulate the schematics with wire loads, which were back-annotated from the extraction.

| Figure | Limit | Value | Corner | Source |
|---|---|---|---|---|
| Output power after wake-up, typical | at least 8 dBm | 10.89 dBm | tt | extracted core, sequencer co-simulated |
| Output power after wake-up | at least 8 dBm | 9.01 dBm | ss_hot | extracted core, sequencer co-simulated |
| Output power, steady state | at least 8 dBm | 8.96 dBm | ss_hot | extracted core |
| PAE with driver and bias | at least 25% | 28.69% | ss_hot | extracted core |
| PAE at typical (stretch) | at least 35% | 35.19% | tt | extracted core |
| Second harmonic | at most -25 dBc | -30.9 dBc | ff_hot | extracted core |
| Third harmonic | at most -25 dBc | -35.2 dBc | ff_hot | extracted core |
| Largest non-harmonic component | at most -25 dBc | -65.1 dBc | ss_hot | extracted core |
| Active supply power | at most 40 mW | 34.4 mW | tt | extracted core |
| Peak thin-oxide drain-source voltage at 1.9 V | at most 1.98 V | 1.30 V | ff_hot | extracted core, wake-up and power-down |
| Peak thin-oxide drain-source voltage at 1.9 V, mismatch | at most 1.98 V | 1.08 V | tt, 16 samples | extracted core, settled |
| Wake-up, enable to within 1 dB | at most 500 ns | 249 ns | every corner | extracted core, sequencer co-simulated |
| Power-down supply current | at most 2 uA | 0.44 uA | ff_hot | extracted macro, RF source running |
| Output power over mismatch | at least 8 dBm | 10.83 dBm | tt, 16 samples | extracted core |
| PAE over mismatch | at least 25% | 35.02% | tt, 16 samples | extracted core |
| Output power at the low level (project row) | 2 to 7 dBm | 3.38 to 6.16 dBm | every corner | extracted core |
| PAE at the low level (project row) | at least 12% | 15.49% | ss_hot | extracted core |
| Supply power at the low level (project row) | at most 20 mW | 18.3 mW | tt | extracted core |
| Second and third harmonic at the low level (project rows) | at most -25 dBc | -28.7 and -34.3 dBc | ff_hot | extracted core |
| High level less low level, two packets at 1.9 V (project row) | at least 4 dB | 4.45 dB | tt | extracted core, sequencer co-simulated |
| Thin-oxide peak through both packets at 1.9 V (project row) | at most 1.98 V | 1.31 V | ff_hot | extracted core, sequencer co-simulated |
| Second harmonic at the low level, slow, 1.7 V, -40 C, low passives (project row) | at most -25 dBc | -25.8 dBc | x_ss_cold_rclow | extracted core, `signoff run signoff/crossing_cases.toml` |
| Output power at the low level, fast, 1.9 V, -40 C, low passives (project row) | 2 to 7 dBm | 8.37 dBm, not met | x_ff_cold_highv | extracted core, `signoff run signoff/crossing_cases.toml` |
| High level less low level, two packets, fast, 1.9 V, -40 C, low passives (project row) | at least 4 dB | 3.89 dB, not met | x_ff_cold_highv | extracted core, sequencer co-simulated, `signoff run signoff/crossing_cases.toml` |
| Output power in the package (project row) | at least 8 dBm | 9.03 dBm | ss_hot | extracted core, three vss bonds |
| PAE in the package (project row) | at least 25% | 29.21% | ss_hot | extracted core, three vss bonds |
| Turn-on loss (project row) | at most 2% | 1.95% | tt | extracted core |
| Largest MIM voltage (project row) | at most 5 V | 3.64 V | ff_hot | extracted core |
| RF source power in power-down (project row) | at most 20 uW | 15.3 uW | ff_hot | extracted macro |
| Switch-gate duty cycle over mismatch (project row) | 45 to 55% | 50.25 to 51.22% | tt, 16 samples | schematic |
| Cascode gate over mismatch (project row) | 1.55 to 1.78 V | 1.743 to 1.746 V | tt, 16 samples | schematic |
| Stack on-resistance (pa_core row) | at most 18 ohm | 13.5 ohm | ss_hot | extracted core, `signoff run signoff/pa_core.toml` |
| Cascode gate when ready rises (jestx_macro row) | 1.55 to 1.78 V | 1.654 to 1.772 V | three corners | extracted macro, no RF, `signoff run signoff/jestx_macro.toml` |
| Sequencer bench failures | 0 | 0 | RTL | Verilator |
| Unknown outputs after reset | 0 | 0 | RTL | Icarus |
| Model less transistors, output power | within 0.5 dB | -0.20 dB | tt | model against pa_steady on the extracted core |
| Model less transistors, output power at the low level (project row) | within 0.5 dB | +0.22 dB | tt | model against pa_steady on the extracted core |
| Output noise floor at 20 MHz (stretch) | at most -130 dBc/Hz | -165.8 dBc/Hz | tt | model, an estimate from .noise of the driver |
| Sequencer route violations | 0 | 0 | flow | routed sequencer, `make seq-flow` |
| Sequencer setup slack, slow corner | at least 0 | 22.85 ns | flow, 5% derate | routed sequencer |
| Sequencer hold slack, fast corner | at least 0 | 0.170 ns | flow, 5% derate | routed sequencer |

PAE is the output power less the power that the 50 ohm source delivers into rf_in (-9.5 dBm at tt), over the supply power of vdd, vdd_drv and vdd_aux. The source's available power is not used.

At tt the switch stage takes 26.4 mW, the driver 8.0 mW and the bias and control 0.05 mW at the high level, for 10.87 dBm out and a drain efficiency of 46%. The switch is split into a 170 um main segment and a 50 um small one under the shared cascode, and driver_out in the same ratio, with the main branch's first inverter a NAND2 on seg_en. At the low level only the small segment switches: 6.16 dBm at tt and 3.38 dBm at ss_hot, 18.3 mW at tt. The NAND2 lengthened the main gate's pulse, so its pull-down was traded on the extracted core between the turn-on loss (1.95% at tt against 2%) and pae_typ (35.19% against 35%), which are both close to their limits (doc/failures/nand_duty_turn_on.md). doc/losses.rst splits the supply power at tt and ss_hot. The fixed-seed mismatch run (16 samples at tt) moves the switch-gate duty cycle by 1.0 point, the cascode gate by 4 mV and the output power by 0.10 dB.

The power-down current of 0.44 uA is pa_powerdown's figure at ff_hot, the corner at which the specification states it, taken 250 ns after en falls while the cascode gate's bypass is still discharging. At the slow corner and 85 C the macro leaks more, through the pfet_01v8_hvt devices of 0.42 um by 0.5 um in the routed sequencer's three dlygate4sd3_1 cells, and no bench runs power-down at that corner.

On the schematic the stack reads 0.8 ohm higher than on the extraction, because the kit's xschem symbols give every device nrd and nrs and Magic's extraction gives none (doc/losses.rst, `make bench-fingers`). The tuning and the segment sizes were set on the extraction, which the specification judges. doc/crossings.rst holds the crossing runs outside CI. The cases that missed a row at a crossing are held in CI by signoff/crossing_cases.toml, and two of them stay open (see Sign-off).

## Hard macro and its abstract

jestx_macro is drawn by layout/jestx_macro.tcl, which places pa_core (layout/pa_core.tcl) and the flow's routed pa_seq in the 48 um square that the core leaves clear at its lower right, and wires the enables, seg_en, clk, rst_n, en, level, ready and the supplies (`make layout`). Its box is 189.0 um by 105.9 um (jestx_macro.area_um2 = 20,024). Magic writes its abstract, build/layout/jestx_macro.lef, from the drawn macro: every pin on its own metal, all other metal under OBS, its size the macro's box. At commit 8aa957f, `signoff run signoff/jestx_macro.toml` gives zero DRC errors, an LVS match of 923 devices and 10 ports against pa_core's LVS netlist, the sequencer's CDL and spice/jestx_macro.spice, the LEF check and the macro_wake row. doc/layout.rst describes both cells, and `make layout-png` writes their pictures with layout/picture.py.

![jestx_macro layout](doc/jestx_macro_layout.png)

| Pin | Direction | Metal, edge | Function |
|---|---|---|---|
| rf_in | input | metal5, north | 1.8 V square wave at 2.44 GHz from a 50 ohm source |
| drain | output | metal5, north | switch drain, to the off-chip feed coil and series resonator |
| clk | input | metal3, east | sequencer clock, 32 MHz |
| en | input | metal3, east | packet enable, active high |
| level | input | metal3, east | power level of the next packet, 1 high and 0 low |
| rst_n | input | metal2, south | sequencer reset, active low, asynchronous. Hold it low until every supply is up: the routed sequencer does not leave a state that no reset has set |
| ready | output | metal2, south | high once the drive is released |
| vdd_drv | supply | metal5, south | driver chain, 10 pF of MOS decoupling inside |
| vdd_aux | supply | metal5, south | sequencer, bias, clamps and enable inverters, 10 pF inside |
| vss | ground | metal5, east, three pins | one ground net, the switch's source bus |

The switch stage's supply, vdd, reaches the drain through the off-chip feed coil, with its 10 pF of decoupling on the board side. pa_seq (rtl/pa_seq.sv) releases the bias on the first clock edge after en is synchronised, the switch gate four periods later and the drive one period after that. en falling removes them in the reverse order, and OFF is reached within five clock edges. The SoC must keep the clock running six periods after en falls.

A second input of pa_seq, level, selects the power level of a packet (1 high, 0 low). It is synchronised like en and sampled when the sequencer leaves OFF, so a change takes effect at the next packet. The output seg_en enables the main segment. At the high level it rises and falls with gate_en, and at the low level it stays low.

## Package and power-up

The package rows assume one bond of 1 nH and 0.1 ohm on each pin as drawn: three on vss and one each on vdd_drv, vdd_aux and rf_in. pa_package runs pa_steady's measurement with exactly these bonds, the RF source and load returned on the board's ground. At commit 8aa957f it gave 9.03 dBm and 29.2% PAE at ss_hot, the worst corner, against 8.96 dBm and 28.7% with ideal pins, and 0.19 to 0.31 V peak to peak of ground bounce between the macro's vss and the board. The thin oxide's peak, taken from the macro's own vss, is 1.15 V at ff_hot.

The input pass gate's PMOS sits in an n-well of its own on rf_in, and its gate follows rf_in whenever the gate is open, so the running RF source is blocked while the supplies ramp. `make powerup` ramps every supply from 0 to vdd in 1 us with the source running and the sequencer in reset, on the extracted core at ss_cold and ff_hot (doc/powerup.rst). No pin draws more than 30 uA averaged over 25 ns or returns current to its supply (`make powerup` at commit d88c443), against 1.1 mA and 1.9 mA returned into vdd_aux with the previous pass gate at ff_hot on the schematic. The main segment's gate stays under 0.21 V, held by its NAND2 and its own clamp while seg_en is low in reset (it reached 1.09 V at ss_cold before the split). The bias header stays off, so the stage draws no current and the thin-oxide drain stays under 0.16 V. drv_in still reaches 1.09 V at ff_hot in the first RF period, with every supply at 0 V, a recorded miss.

## Use

The project needs these tools on PATH: ngspice 45, xschem, Magic, Netgen, KLayout, Verilator, Icarus Verilog, make, and `signoff`, the project's sign-off tool. SKY130 is read from `$PDK_ROOT/sky130A`. OpenROAD with the stock flow in `$FLOW_HOME` and Yosys route the sequencer. Python needs numpy, scipy, matplotlib and pytest, which both commands install from requirements.txt.

```
make main    # netlists, both layouts, the co-simulation library, pa_steady and pa_wakeup at tt alone
make test    # pytest, then signoff run on every configuration in signoff/
```

`make main` runs the typical corner alone, with no mismatch samples and the wake-up at the corner's own supply; the mismatch and the 1.9 V wake-up stay in `make test`. `.ci/run` installs what it uses and calls `make test`. Block benches are make targets: `make blocks`, or one of bench-switch, bench-network, bench-bias, bench-driver and bench-clamps. `make crossings` runs the crossing corners outside CI. `make seq-flow` runs the kit's OpenROAD flow on pa_seq (flow/) and writes its routed transistor netlist; `make model` prints the model's figures at tt, `make model-errors` writes doc/model_errors.rst with its errors against the extracted core at tt, ss_hot and ff_hot, and `make model-records` writes doc/model_records.rst over supply and temperature; `make datasheet` draws the datasheet's plots and `make datasheet-figures` its table after a sign-off run; `make powerup` runs the supply-ramp bench at ss_cold and ff_hot and writes doc/powerup_figures.rst.

## Sign-off

`signoff` judges every row of the specification, held in signoff/jestx.limits.toml, which is a copy of the locked limits. signoff/pa_core.toml signs off the drawn core: DRC, LVS, extraction, the core_block bench and a planted layout fault. signoff/jestx_macro.toml signs off the hard macro, the core with the routed sequencer, in the same way with its LEF and the macro_wake bench. signoff/crossing_cases.toml holds three project rows at the two crossings where the low level once missed (doc/crossings.rst): its second harmonic at slow, 1.7 V and -40 C with low passives, and its output power and the step between the levels at fast, 1.9 V and -40 C with low passives. `make test` runs the four configurations side by side and prints each one's log when all have ended. Only a last line of SIGNOFF PASS is signed off. While rows are open the run ends in SIGNOFF OPEN at best, and each open item stands in signoff/pending with its reason. CI prints that list.

Two rows are open. At fast, 1.9 V and -40 C the low level is 8.37 dBm, over the 7 dBm of its window, and the step between the levels is 3.89 dB, under 4 dB. Over the crossings the small segment's output spreads 5.9 dB against a 5 dB window, and the three attempts on it are recorded in doc/failures/low_level_crossings.md. signoff/crossing_cases.toml therefore ends in SIGNOFF OPEN.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: driver_pre, driver_out, switch_stage, cascode_bias, pd_clamps |
| spice/ | pa_core, output_network, pa, jestx_macro |
| layout/ | pa_core.tcl and jestx_macro.tcl for Magic, and the script that draws their pictures |
| rtl/, tb/ | pa_seq, its co-simulation wrapper, its Verilator bench and Icarus reset test |
| benches/ | ngspice decks for the whole amplifier and for each block |
| jestx/ | measurement (transforms over whole periods, wake-up envelope, worst-case picker), the class-E model and its bench, model records, plots, the flow's report reader, the datasheet's table |
| flow/ | the OpenROAD flow's configuration, constraints and report script for pa_seq |
| mk/ | make rules by topic |
| signoff/ | configurations of the amplifier, the drawn core, the hard macro and the crossing cases, locked limits, pending list; parts/ holds the core and its whole-amplifier benches that two configurations include |
| crossings/ | the crossing corners and their configuration, run outside CI |
| tests/ | pytest, test inputs in cases/, planted faults in faults/ |
| doc/ | datasheet, design review, model and its records, loss budget, layout, power-up, crossings, CPU budget, notes on design failures |
