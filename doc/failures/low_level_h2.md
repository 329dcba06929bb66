# Second harmonic at the low level, fast corner

## What failed
With the small branch sized as a scaled copy of the main one, the extracted core gave -24.5 dBc of second harmonic at the low level at ff_hot, against the project row's -25 dBc. Every other corner was under -30 dBc.

## Cause
At the low level the small segment saturates over most of its on-time, so the drain's waveform follows the small gate's pulse more closely than at the high level, where the stack is nearly a resistor. The small gate's duty was 52.7% at ff_hot on the schematic (driver_block, level 0), and the second harmonic fell as that pulse was lengthened and rose as it was shortened. A stronger second nfet (7 um), which shortens it, gave -22.3 dBc.

## Fix
The small branch's first nfet was raised from 4 to 6 um and its second nfet set at 5 um, so the small gate's pulse lengthened. h2 at the low level at ff_hot is -27.2 dBc on the extraction (pa_steady, ff_hot, level 0).
