# Package bench aborted at its stop time

## What failed
The first pa_package run used pa_steady's transient, 120 periods ending at 49.180328 ns. With the bonds in place ngspice aborted at 49.1803 ns with "Timestep too small ... trouble with node drv_bond", and the figures printed before the abort held a ground bounce of 3.9 V from the last, broken step.

## Cause
The RF pulse source puts a breakpoint on its 120th edge, a few attoseconds before the typed stop time. ngspice then has to take a last step of that length, and the bond inductors with the 10 pF of decoupling behind them cannot converge on it.

## Fix
pa_package stops at 49.175 ns, 5 ps short of the edge. jestx.steady measures the last 32 whole periods back from the end of the record, so the window simply moves by 5 ps. At tt the bench then gave a ground bounce of 0.26 V p-p.
