# Power-down bench with the sequencer at transistor level

## What failed
With the routed sequencer (build/flow/pa_seq.cdl, 53 kit cells beside fill and taps) in place of the co-simulated model, pa_powerdown at ff_hot took 999 s at a fixed step of a hundredth of the RF period, 1748 s in a run that shared the machine, and one `signoff sim` run ended at signoff's 30-minute time-out. A variant whose stop time fell on the step grid ended in "Timestep too small" at 675 ns, on node vrst#branch. The co-simulated bench had taken about 263 s.

## Cause
Each time point evaluates the cells' transistors as well as the core: the load time grew to 618 s of the 938 s of analysis at 165,000 points, about 5.7 ms a point against 1.3 ms before. The step, not the circuit, set the number of points, since the bench runs at a fixed step. The last-step failure came from a stop time equal to a whole number of steps, which left ngspice a step near zero at the end.

## Fix
The RF source is a tanh-edged square wave with no corners (36 ps from 10% to 90%), so ngspice takes no first-order restart after each edge, and the step is a 25th of the RF period. The run stops half a step after the last window. At ff_hot on the extracted core, `signoff sim signoff/jestx.toml pa_powerdown --corner ff_hot` gave 0.4187 uA with the RF source running and 0.3059 uA with it stopped (sequencer pin 9.6 and 9.1 nA, driver pin 17.3 nA). The same run folder's deck with only the step changed to a 100th of the period, run by hand with ngspice, gave 0.4324 and 0.3188 uA (sequencer 10.6 and 10.1 nA, driver 29.2 nA) in 1143 s on one thread. The driver's pin still moves by 12 nA with the step, 3% of the total, which is 4.6 times under the 2 uA limit; the finer step was not kept because it would take the bench and its fault run past the CI budget.
