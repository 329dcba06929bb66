# Model steady state not converging at -40 C

## What failed
In a record run at tt, -40 C and 1.7 V, Newton stopped with "the iteration is not making good progress", so that point printed no figures.

## Cause
The charge table came from a drain ramp that stopped at 5 V. After the drain stopped, mid kept charging, so the last samples had falling charge at a fixed voltage. The model carried that negative slope on above 5 V, where the drain goes at that point, and the drain node had a negative capacitance.

## Fix
The ramp goes to 7 V. The model drops the ramp's last 5%, makes the charge non-decreasing, and carries on above the table with the mean slope of its top fifth. Where Newton still stalls, the measured curves are blended in from the linear stage in 4 or 16 steps. The point then converged (10.86 dBm, 0.11 dB over the extracted core).
