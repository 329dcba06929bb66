# Drain not at zero when the switch turns on

## What failed
The specification sizes the shunt capacitance so that the drain reaches zero with zero slope before the switch turns on. With the 10 nH feed coil of the first tuning, pa_steady at tt showed the stack's drain at 2.4 V, and still falling, when the switch gate rose through 0.5 V. Every turn-on then dumped about 2.5 mW of stored charge into the switch.

## Cause
Two effects, both seen in the waveforms of pa_steady and of a stage bench with an ideal gate pulse (schematic, tt):
- While the switch is off, the cascode holds its source (mid) near cg less its threshold, about 0.9 V. The drain cannot fall below that level without pulling mid down through the cascode, so the lowest turn-on voltage reachable at the drain is about 0.9 V.
- The feed coil that gives zero-slope turn-on with the cascode's 0.37 pF is 6 nH. Its larger RF current costs more in its Q of 12 than the switching loss it saves. With an ideal 20 ps gate pulse, 6 nH gave 0.9 V at turn-on and 41% drain efficiency, and 8 nH gave 1.8 V and 44%.

## Fix
Not closed. The feed coil is now 8 nH, a compromise that raised PAE at tt from 32.5% to 33.2% and lowered the turn-on voltage to 1.9 V (pa_steady prints vdrain_turn_on_v beside vmid_turn_on_v). Zero-slope turn-on at the level of mid stays on the pending list. The levers left are a lower cg at the fast corner, a gate duty cycle set from the switch threshold rather than vdd/2, and coils of higher Q if the package allows.
