Loss budget
===========

The table splits the supply power of the whole amplifier at tt and at ss_hot. Every figure comes from pa_steady on the extracted core, in ``signoff run signoff/jestx.toml`` at commit 8aa957f, at the high level, over the settled window of 32 periods. pa_steady prints the power in each coil's series resistance (ploss_*_mw) and the turn-on loss (turn_on_mw), half C V squared at f0 with the stack capacitance that it reads from the drain's own fall. The stack's conduction is what the stage's supply power leaves after the output and the other losses, so it also holds the small losses in the bleed resistor and the bias.

.. list-table::
   :header-rows: 1

   * - Share of the supply power
     - tt (34.42 mW)
     - ss_hot (27.00 mW)
   * - Output power at 2.44 GHz
     - 12.22 mW (35.5%)
     - 7.86 mW (29.1%)
   * - Stack conduction, by difference
     - 6.93 mW (20.1%)
     - 6.21 mW (23.0%)
   * - Discharge at turn-on
     - 0.51 mW (1.5%)
     - 1.80 mW (6.7%)
   * - Feed coil, 6.15 nH
     - 3.72 mW (10.8%)
     - 2.30 mW (8.5%)
   * - Series resonator, 5.25 nH
     - 0.92 mW (2.7%)
     - 0.55 mW (2.0%)
   * - L-match series coil, 4.61 nH
     - 1.44 mW (4.2%)
     - 0.93 mW (3.4%)
   * - Second-harmonic trap, 2.368 nH
     - 0.63 mW (1.8%)
     - 0.50 mW (1.9%)
   * - Driver (driver_pre and driver_out)
     - 8.00 mW (23.2%)
     - 6.81 mW (25.2%)
   * - Bias and control
     - 0.05 mW (0.1%)
     - 0.03 mW (0.1%)

The driver and the stack's conduction are the largest losses after the output. The feed coil carries the stage's whole DC current (15 mA at tt) through its series resistance of 7.9 ohm, which is about half its loss. At ss_hot the switch turns on with the drain at 1.8 V, so the discharge at turn-on grows three and a half times.

The schematic with the wire loads back-annotated from the extraction gives 8.55 dBm and 26.4% PAE at ss_hot (``signoff sim signoff/jestx.toml pa_steady --corner ss_hot --schematic``), 0.6 dB and 3 points under the extracted core. The drawn stack measures 9.8 ohm at tt (core_block on the extraction) against 10.6 ohm on the schematic (switch_block), while the stack capacitance that pa_steady reads is 0.43 pF extracted and 0.46 pF on the schematic. The difference is the source and drain series resistance. The kit's xschem symbols write nrd and nrs as 0.29/W squares, and the model turns them into resistance at its own sheet value (89.1 nf/W + 443.5 ohm per square for nfet_01v8), while Magic's extraction writes no nrd or nrs at all. The finger_parameters deck (``make bench-fingers``) simulates one switch finger and one cascode finger in both forms: at tt the 5 um switch finger is 184.5 ohm as the schematic writes it and 157.4 ohm as extracted, the 10 um cascode finger 425.9 and 412.6 ohm, and the same schematic line without nrd and nrs gives the extracted figures exactly, so the areas and perimeters play no part. Over 45 and 70 fingers that is 10.19 against 9.39 ohm, the 0.8 ohm seen between the two stacks (13.10 against 12.30 ohm at ss_hot). We keep the symbols' default, so the schematic reads the stack 8% high and the sizing searches on it are conservative, and sign-off stays on the extraction.
