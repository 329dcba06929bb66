# Excess drain capacitance from interleaved straps

## What failed
The first drawn core passed sign-off, but the core_block testbench gave 0.504 pF at the drain at tt, against 0.337 pF on the schematic. The extracted netlist put 137 fF of wiring between drain and mid and 45 fF between drain and cg. Every femtofarad at the drain of the class-E stage costs efficiency.

## Cause
The cascode was drawn as two rows of 35 fingers, and both rows were strapped by metal3 stripes 1 um wide at a 1.6 um pitch that alternated between drain and mid. The mid stripes ran up through both rows to reach the upper one, so every drain stripe had a mid stripe 0.6 um away over its full length, and the mid stripes crossed the metal2 drain bars of both rows. A metal4 drain plate over the top row crossed the mid stripes again. The cascode gate bars at the top of each row lay between the drain contacts and the drain straps.

## Fix
The cascode is one row of 70 fingers, contacted on the mid side only. Each drain strip leaves upwards on its own metal2 strip into a drain bus along the top of the row, and each source strip leaves downwards into a mid bus between cascode and switch, which the switch's drain strips also reach from below. No upper metal of one net lies over the other net's fingers. The drain's wiring capacitance fell from 195.7 fF to 128.4 fF, and the testbench now gives 0.453 pF at tt. The rest lies mostly inside the generated device, between the full-length strips of neighbouring fingers.
