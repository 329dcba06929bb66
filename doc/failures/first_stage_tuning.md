# Low drain efficiency with the starting class-E values

## What failed
The first switch-stage run used the starting values of the architecture: a 450 um cascode at cg = 1.6 V, a 220 um switch, a 6.2 nH feed coil, a 12.7 nH series resonator and no MIM trim, driven by an ideal 40 ps gate pulse at tt. It gave 5.8 dBm out of 18.7 mW, a drain efficiency of 20%. The drain rang twice in each off half-period, and the switch turned on with the drain between 2.4 and 4 V, so every turn-on discharged the shunt capacitance through the switch.

## Cause
The feed coil and the drain capacitance resonated well above the frequency that zero-voltage switching needs, and the 11 ohm cascode on a 1.6 V gate lost about a third of the input power. The Q of 12 of every coil adds about 23% loss at any tuning, so the stage had no margin for mistuning.

## Fix
Sweeps of the stage with the ideal drive (schematic, tt, in a scratch folder) set the present values:
- feed coil 10 nH at first, later 8 nH (see the note on turn-on voltage);
- series resonator 8 nH with 0.532 pF, which lost 1 dB less than 12.7 nH and still holds h3 under -40 dBc;
- cascode 700 um with cg near vdd less 50 mV, which cut the stack to 10.6 ohm at tt (switch_block) and brought its drain capacitance to 0.37 pF;
- a MIM trim of 0.05 pF, two 0.1 pF plates in series.

The stage then gave 10.6 dBm at 44% drain efficiency with the same ideal drive. The load resistance was swept from 80 to 170 ohm and left at 130 ohm, where power and efficiency were both within 0.2 dB and 1 point of their best.
