# Drain not at zero when the switch turns on

## What failed
The specification sizes the shunt capacitance so that the drain reaches zero with zero slope before the switch turns on. The first tuning (130 ohm load, 8 nH feed coil, schematic) had the drain at 1.9 V when the switch gate rose through 0.5 V at tt, and 2.3 V at ss_hot. Each turn-on dumped about 1.7 mW of stored charge into the switch, 6.6% of the stage's power.

## Cause
- At 50% duty the finite-feed class-E design set has no zero-slope solution above a normalised shunt capacitance (omega C R) of about 0.70. The stack's 0.37 pF at 130 ohm already gave 0.74, and the drawn core added 0.12 pF of drain wiring.
- While the switch is off, the cascode holds mid near cg less its threshold, about 0.9 V. The drain cannot fall below that level without pulling mid down, so the lowest turn-on voltage reachable at the drain is about 0.9 V.
- Tuning the feed coil alone reached that knee only with a 6 nH coil, whose larger RF current in its Q of 12 cost more than the switching loss it saved.

## Attempts
The sweeps ran pa_steady's deck with the real driver in a scratch folder, one ngspice thread a run, at tt and ss_hot. Turn-on loss is half C V squared at f0 over the stage's power.

1. Feed coil alone at 130 ohm on the schematic, 6 to 10 nH. At 6 nH the drain reached 0.9 V at turn-on and drain efficiency fell from 44% to 41%.
2. The whole design set on the schematic: load 85 to 150 ohm, feed coil 4.5 to 9 nH, excess reactance -10 to +40 ohm, trim 0 to 0.08 pF, cascode 500 to 900 um, switch 180 to 260 um (64 points at tt, then 70 points at tt and ss_hot). Every point with a turn-on loss under 2% at tt gave at most 24.7% PAE at ss_hot, under the pae limit.
3. The same set on the extracted core, first as drawn with interleaved straps (0.50 pF at the drain, 100 points at tt and ss_hot) and then with the comb straps (0.45 pF, 28 points). The extracted stack is 9.8 ohm against 10.6 ohm on the schematic, and with the comb a 150 ohm load reached the knee at tt and kept 29% PAE at ss_hot.

## Fix
The load is 150 ohm, the feed coil 6.15 nH, the series resonator 5.25 nH with 8.6 ohm of excess reactance, and the cascode and switch keep 700 um and 220 um. On the extracted core at tt the drain is at 0.92 V, the cascode's knee, when the switch turns on, and the turn-on loss is 1.7% of the stage's power (the project row turn_on_loss holds it under 2% at tt). The drain still falls at 21% of its steepest rate there, so the turn-on is at zero voltage only down to the knee and not at zero slope. At ss_hot the switch turns on at 1.9 V (9.6%). That corner is printed, not held, and its cause was not isolated.

The schematic with the extracted wire loads reads 0.5 dB and 3 points lower than the extracted core at tt, and 4.6% turn-on loss, so the stage is tuned on what the specification judges, the extracted core.
