# Coarser step in the power-down bench

## What failed
pa_powerdown is the longest run of CI: 1159 s at ff_hot in the CI run of commit 5d8588e, 27.5 ms a step on the extracted macro, about twice its cost before the sequencer and the core grew. To shorten it, the fixed step was raised from a 25th to a 20th of the RF period and the packet was cut by two clock periods. At ff_hot the supply current in power-down was unchanged (0.444 uA running, 0.324 uA stopped), but the power taken from the running RF source rose from 15.3 uW to 21.4 uW, past the project row's 20 uW.

## Cause
The source's power in power-down is the mean of v times i into the open pass gate, which is almost all reactive current. Its mean is a small difference of large products, so the error of the fixed step's integration shows in it long before it shows in the supply current.

## Fix
The bench keeps its 25 steps a period and its timeline. The CI wall time that it sets is recorded in doc/cpu_budget.rst.
