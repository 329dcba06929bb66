# Power-down current through the pass-gate n-well

## What failed
The first version of the PMOS pass gate in its n-well on rf_in set its gate (pass_gate) to in_clamp through a 100 kohm res_xhigh_po in power-down, and lifted it to rf_in at low supply with a PMOS gated by vdd_aux in the same n-well. pa_powerdown at ff_hot on the schematic (`signoff sim signoff/jestx.toml pa_powerdown --corner ff_hot --schematic`) gave 5.86 uA with the RF source running and 10.3 uA with it stopped, almost all on vdd_aux (5.5 and 10.1 uA), against the 2 uA limit.

## Cause
The lifting PMOS had its drain on pass_gate inside the n-well on rf_in. With pass_gate at vdd_aux and rf_in low, that junction was forward biased, and vdd_aux fed it through the resistor, (1.9 V - 0.6 V) / 100 kohm, about 13 uA.

## Fix
pass_gate is never set from a supply outside the active state. The lifting PMOS is gated by in_pass, so together with the NMOS on in_pass it forms an inverter whose pull-up is rf_in itself, and the resistor is removed. pass_gate then follows rf_in down to a threshold and never stands above it by a diode drop.
