# nfet_01v8 sizes that abort the simulation

## What failed
While the driver was sized, a second-stage NMOS of 6 um in two fingers (L 0.15 um) stopped every ff_hot run of driver_block with an ngspice parameter error (negative u0 or pclm). 6 um in three or four fingers and 7 um in four failed at tt as well.

## Cause
The kit's binned nfet_01v8 models give invalid parameters for some finger widths between 1.5 and 3.5 um at L = 0.15 um. The run aborts, so no figure is printed and the bench fails, which is the wanted outcome but blocks the sweep.

## Fix
The device is one 6 um finger. Any new size of nfet_01v8 at L = 0.15 um is checked at tt and ff_hot before it is used.
