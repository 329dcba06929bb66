# Model PAE high at the hot corners

## What failed
The one-node model (drain charge and stack current as functions of the drain alone) held the output power to the extracted core within 0.45 dB, but its PAE read high at every corner of ``signoff sim signoff/jestx.toml model``: +2.9 points at tt, +2.8 at ss_hot and +5.1 at ff_hot.

## Cause
We compared each supply power of the model with pa_steady's split of the same run (i(vsense_stage), i(vsense_drv), i(vsense_aux)) and the stage's losses with pa_steady's coil losses. The driver, the aux supply and the input power agree. The stage does not.

| Figure (mW) | tt model | tt pa_steady | ss_hot model | ss_hot pa_steady | ff_hot model | ff_hot pa_steady |
|---|---|---|---|---|---|---|
| Driver (core_block, i(vsense_drv)) | 7.79 | 7.83 | 6.68 | 6.73 | 9.11 | 9.14 |
| Bias and aux (bias_block, i(vsense_aux)) | 0.040 | 0.046 | 0.023 | 0.028 | 0.109 | 0.113 |
| Input power | 0.098 | 0.112 | 0.104 | 0.117 | 0.099 | 0.113 |
| Stage (i(vsense_stage)) | 25.67 | 26.34 | 20.72 | 20.28 | 28.45 | 30.22 |
| Output | 12.98 | 12.28 | 8.93 | 8.05 | 14.09 | 12.77 |
| Four coils | 6.84 | 6.73 | 4.77 | 4.37 | 7.51 | 7.37 |
| Stack, the rest of the stage | 5.85 | 7.33 | 7.02 | 7.86 | 6.83 | 10.08 |

So the model missed 0.8 to 3.3 mW of dissipation in the stack itself. That power would otherwise reach the load, so the missing loss raised the model's output as well as lowering its supply power, and both moved PAE the same way.

To find where it goes, we ran a copy of each run's pa_steady deck with zero-volt sources between mid and the cascode and between mid and the switch, and with the channel current of one finger of each device times the number of fingers. The channels account for the whole stack loss within 0.15 mW. With the switch gate under vdd/2, the cascode's channel dissipates 1.02 mW at tt, 1.06 mW at ss_hot and 1.57 mW at ff_hot, against 0.16, 0.14 and 0.29 mW for the whole stack in the model. At that time the switch carries almost nothing, so the cascode's current charges mid, from about 0.15 V to cg less its threshold (1.0 V at tt, 1.15 V at ff_hot), while the drain is already above mid. mid then holds that charge while the drain is high and gives it up through the switch at turn-on. The model's charge was a function of the drain alone, so it gave the same charge back to the network on the drain's fall and paid neither loss. Two other trials did not close the gap: pa_steady's own gate waveform in place of the trapezoid, and the stack's current as a table against gate and drain voltage in place of the gate share times the on-current. Each moved the output power by at most 0.15 dB.

## Fix
The model solves mid as a second node. core_block holds mid and the gate of the extracted core and writes the cascode's current against drain and mid voltage, the switch's current against mid and gate voltage, and the capacitance of each node. ``make model-errors`` (``doc/model_errors.rst``) gives -0.05 dB and -0.87 points at tt, +0.04 dB and -0.23 points at ss_hot, and +0.02 dB and -0.39 points at ff_hot. The model's stack now dissipates 0.4 to 0.75 mW more than pa_steady's.

The gate's trapezoid also lacked the first half of its rising edge, which the code folded onto the second, so the gate stepped from 0 to vdd/2 at turn-on. Mending it moved the output power by at most 0.04 dB.
