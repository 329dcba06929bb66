# Macro LVS against a stale core netlist

## What failed
After the pass gate's control pair was drawn, `make netlists layout` and `signoff run signoff/jestx_macro.toml --only drc,lvs,pex,lef` failed LVS with one nfet_01v8 and one pfet_01v8 more in the layout than in the schematic, and rf_in carrying pfet bodies that the schematic had on vdd_aux. The core's own LVS in `signoff run signoff/pa_core.toml` passed on the same layout.

## Cause
The macro's LVS schematic, build/lvs/jestx_macro.spice, is the core's LVS netlist, the sequencer's CDL and spice/jestx_macro.spice joined by make. Only the signoff target asked for it, so `make netlists layout` rebuilt the core's netlist and both layouts but left the joined file from before the schematic changed.

## Fix
The layout target also builds build/lvs/jestx_macro.spice, so it follows every change of the core's netlist. The macro then matched with 735 devices.
