# jestx

jestx is a 2.44 GHz class-E power amplifier hard macro on SKY130 for a duty-cycled constant-envelope radio SoC. It delivers about 10 dBm into 50 ohm from a 1.8 V supply, powers down to a fraction of a microamp, and wakes per packet in 250 ns under its own sequencer. A tapered inverter chain switches a thin-oxide nfet_01v8 under a g5v0d10v5 cascode. The drain feeds a parallel-circuit class-E load: a finite feed coil that resonates the cascode's own drain capacitance, a series resonator, and an L-match whose shunt arm is a trap at the second harmonic.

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

Every figure below comes from the schematic with estimated wire loads (no block is drawn yet), from the run `signoff run signoff/jestx.toml` of the commit that added this table. The specification judges output power, PAE and harmonics on the extracted core, so those rows stay open until the core is drawn.

| Figure | Limit | Value | Corner | Source |
|---|---|---|---|---|
| Output power after wake-up, typical | at least 8 dBm | 10.35 dBm | tt | schematic |
| Output power after wake-up | at least 8 dBm | 8.62 dBm | ss_hot | schematic |
| Output power, steady state | at least 8 dBm | 8.52 dBm | ss_hot | schematic |
| PAE with driver and bias | at least 25% | 26.62% | ss_hot | schematic |
| PAE at typical (stretch) | at least 35% | 33.23% (missed) | tt | schematic |
| Second harmonic | at most -25 dBc | -35.8 dBc | ff_hot | schematic |
| Third harmonic | at most -25 dBc | -40.2 dBc | ss_cold | schematic |
| Largest non-harmonic component | at most -25 dBc | -60.6 dBc | ss_hot | schematic |
| Active supply power | at most 40 mW | 32.0 mW | tt | schematic |
| Peak thin-oxide drain-source voltage at 1.9 V | at most 1.98 V | 1.38 V | ff_hot | schematic |
| Peak thin-oxide drain-source voltage at 1.9 V, mismatch | at most 1.98 V | 1.56 V | tt, 16 samples | schematic |
| Wake-up, enable to within 1 dB | at most 500 ns | 248 ns | every corner | schematic, sequencer co-simulated |
| Power-down supply current | at most 2 uA | 0.19 uA | ff_hot | schematic, sequencer cells not included |
| Output power over mismatch | at least 8 dBm | 10.25 dBm | tt, 16 samples | schematic |
| PAE over mismatch | at least 25% | 33.09% | tt, 16 samples | schematic |
| Largest MIM voltage (project row) | at most 5 V | 4.27 V | ff_hot | schematic |
| RF source power in power-down (project row) | at most 20 uW | 0.48 uW | ff_hot | schematic |
| Sequencer bench failures | 0 | 0 | RTL | Verilator |
| Unknown outputs after reset | 0 | 0 | RTL | Icarus |
| Model against transistors, noise floor, sequencer flow | | not built yet | | |

At tt the switch stage takes 25.2 mW, the driver 6.8 mW and the bias and control 0.05 mW, for 10.3 dBm out and a drain efficiency of 43%. The drain is still at 1.9 V when the switch turns on, so the stage is not yet tuned for zero-voltage switching (see signoff/pending).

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

The project needs these tools on PATH: ngspice 45, xschem, Verilator, Icarus Verilog, make, and `signoff`, the project's sign-off tool. SKY130 is read from `$PDK_ROOT/sky130A`. Python needs numpy and pytest, which both commands install from requirements.txt. scipy, named in the specification, is not needed, because the transforms are plain sums over whole periods.

```
make main    # netlists, the co-simulation library, pa_steady and pa_wakeup at tt
make test    # pytest, then signoff run on every configuration in signoff/
```

`.ci/run` installs what it uses and calls `make test`. Block benches are make targets: `make blocks`, or one of bench-switch, bench-network, bench-bias, bench-driver and bench-clamps.

## Sign-off

`signoff` judges every row of the specification, held in signoff/jestx.limits.toml, which is a copy of the locked limits. Only a last line of SIGNOFF PASS is signed off. While rows are open the run ends in SIGNOFF OPEN at best, and each open item stands in signoff/pending with its reason. CI prints that list.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: driver_pre, driver_out, switch_stage, cascode_bias, pd_clamps |
| spice/ | pa_core, output_network, pa |
| rtl/, tb/ | pa_seq, its co-simulation wrapper, its Verilator bench and Icarus reset test |
| benches/ | ngspice decks for the whole amplifier and for each block |
| jestx/ | measurement: transforms over whole periods, wake-up envelope, worst-case picker |
| signoff/ | configuration, locked limits, pending list |
| tests/ | pytest, test inputs in cases/, planted faults in faults/ |
| doc/ | design review, CPU budget, notes on design failures |
