# Cascode bias stuck at the supply

## What failed
The first cascode-gate reference was two diode-connected g5v0d10v5 devices in series under a res_high_po feed. In an operating-point run at tt, ss, ff and both temperatures, the stack drew 3 to 25 uA and cg sat within 20 mV of vdd, so the reference set nothing.

## Cause
Two thick-oxide thresholds need about 2 V, more than the 1.7 to 1.9 V supply.

## Fix
The lower device is a thin-oxide nfet_01v8 (W 8 um, L 0.5 um). The thick-oxide device still tracks the cascode threshold. cg is now 1.67 V at ss_hot, 1.74 V at tt and 1.75 V at ff_hot, from `make bench-bias`.
