# Transient stop time given as a parameter

## What failed
The first pa_steady deck gave its stop time as `{tstop}` on the `tran` line inside `.control`. ngspice reported "TSTOP is invalid", ran no transient, and every measurement failed.

## Cause
ngspice does not expand `.param` expressions in `.control` commands.

## Fix
The stop time is written as a number of seconds (33.196721 ns, exactly 81 periods of 2.44 GHz), with its derivation beside it.
