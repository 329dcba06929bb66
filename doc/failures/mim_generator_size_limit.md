# Bypass MIMs drawn smaller than the schematic

## What failed
The first LVS of the drawn core (`signoff extract signoff/pa_core.toml pa_core`) matched every net but stopped on the cascode gate bypass: xbias/XCbyp1 is cap_mim_m3_1 with an area of 4956.2 in the schematic and 3600 in the layout.

## Cause
The kit's cap_mim_m3_1 generator limits w and l to its own wmax and lmax of 30 um and quietly drew the four 35.2 um plates as 30 um plates.

## Fix
layout/pa_core.tcl passes wmax and lmax equal to the drawn size for both MIM generators. The 35.2 um plates pass both the kit's KLayout deck and Magic's full rules.
