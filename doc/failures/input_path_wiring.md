# Input path wiring after the core grew

## What failed
When driver_pre, the enable inverters and the decoupling moved into pa_core, the drawn core passed sign-off, but its extraction put 22.0 fF of wiring on drv_in and 21.3 fF on driver_pre's inner node, against 5.5 fF and an estimate of 1.5 fF with driver_pre as a schematic. In pa_steady at tt the switch gate's duty cycle fell from 50.6% to 47.9%, the output power from 10.86 to 10.52 dBm and the PAE from 35.43% to 33.75%, under the stretch row pae_typ.

## Cause
driver_pre was hung under driver_out's first inverter in the power column, about 30 um east and 18 um south of the pass gate. drv_in, which sits behind the pass gate's 600 ohm, crossed that distance on metal4 and a 40 um metal3 line along the first inverter's gate row. The inner node ran across the column between the nfet and pfet, which are 13 um apart because each hangs under the device it drives, and both inverters had gate bars and links on all four sides. The RF input also came down from the north edge on a metal5 strap 4.15 um wide and 62 um long.

## Fix
driver_pre is placed in the pass gate's row, between the pull-down and the driver column, and one metal3 track over the drains is cut into drv_in, the inner node and drv_mid. Each inverter's gates are fed at the pfet's link, and the sources leave downwards to rails under the row. The enable leads, which crossed the new row, run over it and down a gap between the two inverters. The rf_in strap is 2 um wide below its pin. On the extraction drv_in is 8.8 fF, the inner node 9.4 fF, drv_mid 29.5 fF and rf_in 13.1 fF. pa_steady at tt gives a duty cycle of 49.7%, 10.77 dBm and 35.03% PAE.
