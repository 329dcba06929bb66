# Routed sequencer failing Magic's licon.8a in the macro

## What failed
The first DRC of jestx_macro passed the kit's KLayout deck but gave 12 markers of licon.8a (poly overlap of poly contact under 0.08 um in one direction) in Magic's full rules, all inside pa_seq. They came in pairs, one pair in each of the six sky130_fd_sc_hd__clkdlybuf4s15_1 cells that the flow put on the sequencer's ports.

## Cause
The flow's GDS carries the flow platform's own copy of the standard cells. Its clkdlybuf4s15_1 gives the same pair of markers when checked alone, while the kit's copy of the cell in the kit's standard cell library is clean. Routing and placement were not involved.

## Fix
layout/jestx_macro.tcl reads the kit's standard cell GDS first and then the flow's GDS with `gds noduplicates true`, so pa_seq keeps its placement and routing but takes its cells from the kit. The macro then passes both decks, and LVS still matches the sequencer's CDL. The flow itself is unchanged.
