# Steady-state bench aborted at its stop time

## What failed
With the second-harmonic trap at 1.98 f0, the planted trap fault (the trap's capacitor given the series resonator's size) made pa_steady abort at ss_hot with "Timestep too small" at 49.1803 ns, the stop time. signoff counts a run that gives no value as an error, not as a catch, so the faults check failed.

## Cause
pa_steady stopped at 49.180328 ns, a fraction of a femtosecond after the RF source's breakpoint on its 120th edge. ngspice then has to take a last step of that length, and whether it converges depends on the circuit's state at that instant. The same trap had aborted pa_package (doc/failures/package_bench_stop_time.md), whose fix was not carried over to pa_steady.

## Fix
pa_steady stops at 49.175 ns, 5 ps short of the edge, as pa_package does. jestx.steady measures the last 32 whole periods back from the end of the record, so the window moves by 5 ps. With the fault planted, pae reads 3.3% at ss_hot, against 28.7% without it.
