# Model with a linear stack

## What failed
The first model took the stack as Ron (9.77 ohm at 0.1 V, core_block) with its capacitance at vdd (0.453 pF). At tt it gave 11.61 dBm against 10.86 dBm from pa_steady on the extracted core, 0.75 dB over the 0.5 dB that model_pout allows, and a drain efficiency of 52.8% against 46.3%.

## Cause
Two things the linear stage cannot hold. The stack's current saturates near 45 mA (core_block's sweep of the drain with the gate high: 18.9 mA at 0.2 V, 31.5 mA at 0.4 V), while the class-E cycle peaks near 40 mA, so the stack reads 12.7 ohm through most of the on-phase. Below the cascode's knee the drain also charges mid and the switch's drain, so the drain's charge is strongly nonlinear (1.22 pC at 1 V, 3.29 pC at 5 V on a ramp at 50 V/ns). A model drain waveform plotted over pa_steady's showed the transistors' drain rising later and sitting 0.1 V higher while the switch was on.

## Fix
core_block writes the on stack's current against drain voltage and the drain's charge against voltage on a fast ramp. The model uses both, solved by Newton from the linear solution. The charge alone moved the error to +0.62 dB, the stack current alone to +0.24 dB, both to +0.18 dB at tt. The gate's duty cycle from driver_block (50.6%) against pa_steady's 51.7% moves the model by 0.04 dB and was left.
