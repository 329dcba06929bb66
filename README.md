# jestx

jestx is a 2.44 GHz class-E power amplifier hard macro on SKY130 for a duty-cycled constant-envelope radio SoC. It delivers about 10.9 dBm into 50 ohm from a 1.8 V supply, powers down to a fraction of a microamp, and wakes per packet in 250 ns under its own sequencer. A tapered inverter chain switches a thin-oxide nfet_01v8 under a g5v0d10v5 cascode. The drain feeds a parallel-circuit class-E load: a finite feed coil that resonates the cascode's own drain capacitance, a series resonator, and an L-match whose shunt arm is a trap at the second harmonic.

```
            drive_en   gate_en    bias_en           pa_seq (32 MHz)
               |          |          |
rf_in --[pass gate]--[driver_pre]--[driver_out]--gate--[switch_stage]--drain--[output_network]--rf_out
   50 ohm   |                                     |          |  cg            feed coil to vdd,
            +--[pd_clamps]------------------------+          +--[cascode_bias]   series resonator,
               pass gate, drv_in pull-down,                     res_high_po,     L-match with trap
               gate clamp, bias header                          diode reference, 10 pF MIM
            |<------------------- pa_core ------------------------->|
```

## Results

doc/datasheet.rst is the datasheet: the enable sequence, the curves, the area, and every row of the specification with its limit, value, corner, source (model, schematic or extracted core) and the run that made it, tabled by `make datasheet-figures` from the reports of the last `signoff run`. The figures below come from `signoff run signoff/jestx.toml` and `signoff run signoff/pa_core.toml` in the CI run of commit 591c6f6, the same reports that doc/datasheet_figures.rst tables. The whole-amplifier benches (pa_steady, pa_wakeup, pa_powerdown) simulate pa_core's Magic extraction (capacitance only), with driver_pre, the enable inverters and the output network from their netlists. signoff's table words these rows "met on the schematic", because part of each bench has no layout. Block benches simulate the schematics with wire loads, which were back-annotated from the extraction.

| Figure | Limit | Value | Corner | Source |
|---|---|---|---|---|
| Output power after wake-up, typical | at least 8 dBm | 10.88 dBm | tt | extracted core, sequencer co-simulated |
| Output power after wake-up | at least 8 dBm | 9.19 dBm | ss_hot | extracted core, sequencer co-simulated |
| Output power, steady state | at least 8 dBm | 9.13 dBm | ss_hot | extracted core |
| PAE with driver and bias | at least 25% | 29.51% | ss_hot | extracted core |
| PAE at typical (stretch) | at least 35% | 35.43% | tt | extracted core |
| Second harmonic | at most -25 dBc | -29.3 dBc | ff_hot | extracted core |
| Third harmonic | at most -25 dBc | -34.6 dBc | ff_hot | extracted core |
| Largest non-harmonic component | at most -25 dBc | -65.0 dBc | ss_hot | extracted core |
| Active supply power | at most 40 mW | 34.1 mW | tt | extracted core |
| Peak thin-oxide drain-source voltage at 1.9 V | at most 1.98 V | 1.34 V | ff_hot | extracted core, wake-up and power-down |
| Peak thin-oxide drain-source voltage at 1.9 V, mismatch | at most 1.98 V | 1.09 V | tt, 16 samples | extracted core, settled |
| Wake-up, enable to within 1 dB | at most 500 ns | 249 ns | every corner | extracted core, sequencer co-simulated |
| Power-down supply current | at most 2 uA | 0.42 uA | ff_hot | extracted core and routed sequencer at transistor level, RF source running |
| Output power over mismatch | at least 8 dBm | 10.79 dBm | tt, 16 samples | extracted core |
| PAE over mismatch | at least 25% | 35.17% | tt, 16 samples | extracted core |
| Turn-on loss (project row) | at most 2% | 1.71% | tt | extracted core |
| Largest MIM voltage (project row) | at most 5 V | 3.66 V | ff_hot | extracted core |
| RF source power in power-down (project row) | at most 20 uW | 1.66 uW | ff_hot | extracted core |
| Switch-gate duty cycle over mismatch (project row) | 45 to 55% | 50.08 to 51.16% | tt, 16 samples | schematic |
| Cascode gate over mismatch (project row) | 1.55 to 1.78 V | 1.741 to 1.746 V | tt, 16 samples | schematic |
| Stack on-resistance (pa_core row) | at most 18 ohm | 13.5 ohm | ss_hot | extracted core, `signoff run signoff/pa_core.toml` |
| Sequencer bench failures | 0 | 0 | RTL | Verilator |
| Unknown outputs after reset | 0 | 0 | RTL | Icarus |
| Model less transistors, output power | within 0.5 dB | +0.18 dB | tt | model against pa_steady on the extracted core |
| Output noise floor at 20 MHz (stretch) | at most -130 dBc/Hz | -164.4 dBc/Hz | tt | model, an estimate from .noise of the driver |
| Sequencer route violations | 0 | 0 | flow | routed sequencer, `make seq-flow` |
| Sequencer setup slack, slow corner | at least 0 | 22.86 ns | flow, 5% derate | routed sequencer |
| Sequencer hold slack, fast corner | at least 0 | 0.168 ns | flow, 5% derate | routed sequencer |

At tt the switch stage takes 26.3 mW, the driver 7.7 mW and the bias and control 0.05 mW, for 10.86 dBm out and a drain efficiency of 46%. The drain is at 0.92 V, the cascode's knee, when the switch turns on, and falls there at 21% of its steepest rate, so the turn-on is at zero voltage down to the knee but not at zero slope. doc/losses.rst splits the supply power at tt and ss_hot. The fixed-seed mismatch run (16 samples at tt) moves the switch-gate duty cycle by 1.1 points and the cascode gate by 5.5 mV, and the output power by 0.13 dB.

On the schematic with the back-annotated wire loads the stage reads 0.6 dB and 3 points of PAE lower at ss_hot (8.55 dBm, 26.4%) than the extracted core. The tuning was made on the extraction, which the specification judges. doc/crossings.rst holds the crossing runs outside CI.

## Layout

pa_core is drawn by layout/pa_core.tcl (`make layout`) in 189.0 um by 105.9 um (pa_core.area_um2 = 20,024), with a 48 um square at its lower right kept clear for pa_seq, and has zero DRC errors and an LVS match in `signoff run signoff/pa_core.toml --only drc,lvs,pex`. doc/layout.rst describes the floorplan, the comb straps of the stack, and the strap resistances, which are estimates because extraction is capacitance only. `make layout-png` writes the picture with layout/picture.py.

![pa_core layout](doc/pa_core_layout.png)

## Ports

| Port | Direction | Function |
|---|---|---|
| rf_in | input | 1.8 V square wave at 2.44 GHz from a 50 ohm source |
| rf_out | output | into 50 ohm |
| bias_en, gate_en, drive_en | input | enables from pa_seq, active high, released in that order |
| vdd | supply | switch stage through the feed coil |
| vdd_drv | supply | driver chain |
| vdd_aux | supply | bias, clamps and enable inverters |
| vss | ground | |

pa_seq (rtl/pa_seq.sv) takes clk at 32 MHz, rst_n and en, and drives the three enables and ready. en rising releases the bias, four clock periods later the switch gate, and one period after that the drive. en falling removes them in the reverse order, and OFF is reached within five clock edges. The SoC must keep the clock running six periods after en falls.

## Use

The project needs these tools on PATH: ngspice 45, xschem, Magic, Netgen, KLayout, Verilator, Icarus Verilog, make, and `signoff`, the project's sign-off tool. SKY130 is read from `$PDK_ROOT/sky130A`. OpenROAD with the stock flow in `$FLOW_HOME` and Yosys route the sequencer. Python needs numpy, scipy, matplotlib and pytest, which both commands install from requirements.txt.

```
make main    # netlists, the core layout, the co-simulation library, pa_steady and pa_wakeup at tt
make test    # pytest, then signoff run on every configuration in signoff/
```

`.ci/run` installs what it uses and calls `make test`. Block benches are make targets: `make blocks`, or one of bench-switch, bench-network, bench-bias, bench-driver and bench-clamps. `make crossings` runs the crossing corners outside CI. `make seq-flow` runs the kit's OpenROAD flow on pa_seq (flow/) and writes its routed transistor netlist; `make model` prints the model's figures at tt and `make model-records` writes doc/model_records.rst over supply and temperature; `make datasheet` draws the datasheet's plots and `make datasheet-figures` its table after a sign-off run.

## Sign-off

`signoff` judges every row of the specification, held in signoff/jestx.limits.toml, which is a copy of the locked limits. signoff/pa_core.toml signs off the drawn core: DRC, LVS, extraction, the core_block bench and a planted layout fault. signoff/jestx_macro.toml signs off the hard macro, the core with the routed sequencer, in the same way with its LEF and the macro_wake bench. Only a last line of SIGNOFF PASS is signed off. While rows are open the run ends in SIGNOFF OPEN at best, and each open item stands in signoff/pending with its reason. CI prints that list.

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
| signoff/ | configurations of the amplifier, the drawn core and the hard macro, locked limits, pending list |
| crossings/ | configuration of the crossing corners, run outside CI |
| tests/ | pytest, test inputs in cases/, planted faults in faults/ |
| doc/ | datasheet, design review, model and its records, loss budget, layout, crossings, CPU budget, notes on design failures |
