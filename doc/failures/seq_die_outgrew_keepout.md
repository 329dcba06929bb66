# Sequencer die grown past the macro's keep-out

## What failed
With level and seg_en added, `make seq-flow` routed pa_seq cleanly and met timing, but on a die of 49.985 um by 49.985 um, against the 48 um square that pa_core leaves clear for it. The pin placer also moved gate_en, seg_en and level to the north edge on metal2 and rst_n to the east edge. layout/jestx_macro.tcl looks for the enables on metal3 on the east edge, which faces the core once the die is mirrored, and takes clk, en and rst_n where they lie on the macro's edges, so the routed block could not have been placed.

## Cause
The floorplan was sized from CORE_UTILIZATION = 30, so the die followed the synthesised area. The four new flops and their gates raised the cell area from 623 to 790 um2, and the die side grew with it. The pins had no constraints and had kept their sides only because the placer happened to put them there.

## Fix
flow/config.mk fixes the die and the core rows (DIE_AREA, CORE_AREA) instead of a utilization. The die is 43.82 um wide and 44.74 um high, two sites narrower than before, so the channel between the sequencer and the core widens from 3.26 um to 4.18 um and holds a fifth track for seg_en at the same 0.7 um pitch. PLACE_DENSITY goes from 0.55 to 0.65 for the fuller core. flow/pins.tcl keeps the outputs on the east edge, clk, en and level on the west edge and rst_n on the south edge. The flow then gives no routing violation, 22.85 ns of setup slack at the slow corner and 0.170 ns of hold slack at the fast corner, with the cells at 53% of the core rows (`make seq-flow-report`).
