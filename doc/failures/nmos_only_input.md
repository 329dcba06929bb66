# NMOS-only input pass gate too slow at ss_cold

## What failed
To block the running RF source while the supplies ramp, the PMOS of the input pass gate was first removed, leaving the nfet_01v8 gated by in_pass, and the lost high level was to be restored in driver_pre. In driver_block on the schematic, the bare NMOS (2 um) left the switch gate still: drv_in reached only 0.96 V at tt within a half-period. With a 4 um NMOS, a PMOS keeper on drv_in (0.42 to 1.5 um) from the first stage's output, and the first stage skewed (N 3 to 8 um, P 2 to 7.8 um, also with nfet_01v8_lvt and pfet_01v8_hvt), no sizing toggled the gate at ss_cold and ss_hot, while the duty cycle at tt and ff_hot moved from 30% to 80% between neighbouring sizes. An added skewed sense inverter that drives only the keeper fared no better.

## Cause
The NMOS passes rf_in only up to in_pass less its threshold, raised by the body effect. At ss_cold (1.7 V, -40 C) drv_in rose to 0.76 V within 30 ps and then crept, so any first stage had to switch with about 0.2 V of overdrive on its NMOS. A stage skewed that far has too weak a PMOS to lift its output in half a period at 2.44 GHz, and the trip point moves with both thresholds, so the duty cycle followed the corner.

## Fix
The PMOS of the pass gate is kept, so the input has its full swing, and placed in an n-well of its own tied to rf_in, so no junction of rf_in reaches a supply. Its gate is driven by an inverter of in_pass whose pull-up (M7) sits in the same n-well with its source on rf_in: active, the gate is at 0, and otherwise it follows rf_in, at any level of vdd_aux. driver_pre keeps its structure. The figures are in doc/powerup.rst.
