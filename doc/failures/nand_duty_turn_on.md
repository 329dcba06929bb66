# Main branch's NAND2 lengthened the switch gate's pulse

## What failed
With the main branch's first inverter replaced by a NAND2 sized as 77% of the old inverter (pull-down nfets of 20 um and 40 um in series), the first extracted core gave 3.13% turn-on loss at tt, against the project row's 2%, and 35.30% PAE. The switch gate's duty was 52.6% in the extraction, against 51.0% before the split.

## Cause
The series pull-down of 20 and 40 um was stronger than the 14 um it stood for, so the NAND's output fell early and the main gate rose early. The switch then turned on while the drain was still falling (slope ratio 0.28 at turn-on), and the charge left on the stack was dumped. The split also costs PAE at a given turn-on loss. The driver takes about 0.2 mW more, mostly for the small segment's gate wire (29 fF), and the two gates do not switch exactly together.

## Fix
The pull-down was weakened and traded on the extracted core at tt against turn-on loss and PAE. Each run was pa_steady at tt on the extraction, with the in nfet and seg_en nfet widths given in um.

| in | seg_en | small branch | turn-on | PAE |
|---|---|---|---|---|
| 20 | 40 | 55 um segment | 3.13% | 35.30% |
| 20 | 28 | 55 um segment | 2.59% | 35.09% |
| 16 | 32 | 55 um segment | 2.04% | 34.63% |
| 16 | 28 | 55 um segment | 1.98% | 34.47% |
| 16 | 28 | smaller output pair | 1.94% | 34.53% |
| 16 | 28 | first nfet 6 um, 50 um segment | 1.78% | 34.98% |
| 16 | 36 | first nfet 6 um, 50 um segment | 1.89% | 35.18% |

The last row is built. A longer small-gate pulse, from the small branch's stronger first nfet, recovered most of the PAE that the shorter main pulse cost.
