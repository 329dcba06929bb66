# Low level sized as a resistance

## What failed
The small switch segment was first sized from the plan's estimate, in which the output falls as P0 / (1 + 1.4 Ron / R)^2, for a stack near 105 ohm: one segment of 10 um in two 5 um fingers. On the schematic at tt, pa_steady gave -8.0 dBm and 1.3% PAE at the low level, against the 5.7 dBm the estimate gave. A 20 um segment gave -1.4 dBm.

## Cause
A narrow segment does not stay in its linear region. The class-E cycle asks the switch for a current peak of about 20 mA at a 4 dBm output, and a 10 um thin-oxide device saturates near 5 mA with its gate at 1.8 V. mid then rises to 0.8 V and the switch sets the stage's current, as a current source would. The level follows the segment's saturation current, not its resistance, which also makes the spread over corners that of the saturation current.

## Fix
The segment was swept on the schematic at tt, ss_hot and ff_hot with its drive scaled to it: 40 um gave 3.8 dBm at tt, 60 um 6.1 dBm and 80 um 7.5 dBm. The 220 um switch is now split into a 170 um main segment and a 55 um small one, all in 5 um fingers, and driver_out is split in the same ratio, so the high level keeps its stack and its driver power. On the schematic the low level is 5.6 dBm at tt, 2.9 dBm at ss_hot and 5.3 dBm at ff_hot.
