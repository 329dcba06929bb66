# Inner nets named apart in the schematic and the extraction

## What failed
Once driver_pre and the enable inverters moved into pa_core, two benches lost their probes. driver_noise read driver_pre's inner node as v(xcore.xdrv_pre.mid), and the model's bench stopped because the extracted pa_core calls that net xdrv_pre_mid. pa_powerdown, now on the extracted macro, probed v(xmacro.xcore.drv_in) and v(xmacro.xcore.gate), which signoff turned into xcore_drv_in and xcore_gate, while the flat extraction of the macro keeps pa_core's own labels, drv_in and gate.

## Cause
A net inside a child of pa_core takes the child's instance name in the schematic and a flattened name in the extraction, and the macro's script places pa_core under Magic's own instance name, not xcore, so no hierarchical name reaches the labelled nets.

## Fix
driver_noise takes the first stage's threshold and noise at drv_mid, a net of pa_core itself, whose name is the same in both netlists (the second stage's gain puts the crossing within millivolts of the first stage's threshold). pa_powerdown probes xmacro.drv_in and xmacro.gate, the labels that the extraction keeps; a schematic run of that bench would need the hierarchical names instead.
