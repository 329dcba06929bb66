# Steady-state window before the cascode gate settled

## What failed
pa_steady measured its 32 periods after 20 ns of settling. In a tt run with cg probed, cg fell from 1.745 V to 1.70 V when the RF started and was still rising through the window (1.726 V at 21 ns, 1.731 V at 32 ns). The largest non-harmonic component read -63 dBc, and about -160 dBc with cg held by an ideal source.

## Cause
The cascode's gate-drain capacitance couples the drain swing into cg, and the 10 pF bypass recovers through the reference with a time constant near 25 ns. The spur figure was the settling of cg, not an oscillation.

## Fix
pa_steady runs 120 periods and measures the last 32, from 88 periods (36 ns). On the extracted core at tt, cg is then within 8 mV of its final value, the output power within 0.02 dB of a 200-period run, and the non-harmonic component falls from -63 dBc to -70 dBc. The thin-oxide peak is taken over the same window.
