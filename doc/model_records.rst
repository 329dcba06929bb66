Model records
=============

This file is written by ``python3 -m jestx.records`` from the runs of ``make model-records``,
which runs the model bench at tt over supply and temperature. At each point the bench
simulates the block benches, solves the model and runs pa_steady on the extracted core.
Model figures come from the model, extracted figures from pa_steady. A miss names each
figure outside the specification's limit.

.. list-table::
   :header-rows: 1

   * - Supply (V)
     - Temperature (C)
     - Pout model (dBm)
     - Pout extracted (dBm)
     - Model less extracted (dB)
     - PAE model (%)
     - PAE extracted (%)
     - H2 model (dBc)
     - H3 model (dBc)
     - AM-PM (deg/V)
     - Misses
   * - 1.70
     - -40
     - 10.48
     - 10.80
     - -0.32
     - 36.4
     - 38.0
     - -42.8
     - -36.0
     - 191.1
     - none
   * - 1.70
     - 27
     - 9.92
     - 10.17
     - -0.25
     - 32.9
     - 34.0
     - -43.2
     - -36.5
     - 169.7
     - none
   * - 1.70
     - 85
     - 9.37
     - 9.53
     - -0.17
     - 30.0
     - 30.5
     - -43.7
     - -36.7
     - 153.8
     - none
   * - 1.75
     - 27
     - 10.31
     - 10.53
     - -0.22
     - 33.5
     - 34.7
     - -43.0
     - -36.5
     - 160.9
     - none
   * - 1.80
     - -40
     - 11.25
     - 11.48
     - -0.24
     - 37.4
     - 39.0
     - -42.5
     - -36.3
     - 170.3
     - none
   * - 1.80
     - 0
     - 10.91
     - 11.13
     - -0.22
     - 35.4
     - 36.8
     - -42.7
     - -36.5
     - 159.0
     - none
   * - 1.80
     - 27
     - 10.67
     - 10.87
     - -0.20
     - 34.0
     - 35.2
     - -42.9
     - -36.6
     - 152.0
     - none
   * - 1.80
     - 55
     - 10.42
     - 10.59
     - -0.17
     - 32.6
     - 33.5
     - -43.1
     - -36.7
     - 144.8
     - none
   * - 1.80
     - 85
     - 10.13
     - 10.27
     - -0.14
     - 31.0
     - 31.8
     - -43.4
     - -36.7
     - 137.5
     - none
   * - 1.85
     - 27
     - 11.01
     - 11.20
     - -0.19
     - 34.4
     - 35.7
     - -42.8
     - -36.6
     - 142.2
     - none
   * - 1.90
     - -40
     - 11.89
     - 12.09
     - -0.20
     - 38.1
     - 39.7
     - -42.3
     - -36.5
     - 144.2
     - none
   * - 1.90
     - 27
     - 11.32
     - 11.51
     - -0.18
     - 34.7
     - 36.1
     - -42.7
     - -36.6
     - 132.0
     - none
   * - 1.90
     - 85
     - 10.80
     - 10.93
     - -0.13
     - 31.9
     - 32.7
     - -43.2
     - -36.7
     - 120.6
     - none

Worst over these points:

- lowest output power 9.37 dBm at 1.70 V, 85 C
- lowest PAE 30.0% at 1.70 V, 85 C
- highest H2 -42.3 dBc and H3 -36.0 dBc, at 1.90 V, -40 C and 1.70 V, -40 C
- largest model error 0.32 dB at 1.70 V, -40 C
- largest AM-PM 191.1 deg/V at 1.70 V, -40 C, from the core at 50 mV either side of the point

Across the supply sweep at 27 C the output phase moves 151.7 deg/V.

Low level
---------

The same runs at the low level, with the main segment off. The bench simulates
core_block, driver_block, switch_block and pa_steady again at level 0.

.. list-table::
   :header-rows: 1

   * - Supply (V)
     - Temperature (C)
     - Pout model (dBm)
     - Pout extracted (dBm)
     - Model less extracted (dB)
     - PAE model (%)
     - PAE extracted (%)
     - H2 model (dBc)
     - H3 model (dBc)
     - Supply power model (mW)
   * - 1.70
     - -40
     - 6.52
     - 6.41
     - +0.11
     - 25.5
     - 24.9
     - -41.4
     - -35.5
     - 17.2
   * - 1.70
     - 27
     - 5.32
     - 5.12
     - +0.19
     - 20.9
     - 20.1
     - -42.6
     - -36.5
     - 15.8
   * - 1.70
     - 85
     - 4.40
     - 4.14
     - +0.25
     - 17.9
     - 17.0
     - -43.6
     - -37.3
     - 14.8
   * - 1.75
     - 27
     - 5.87
     - 5.66
     - +0.20
     - 21.9
     - 21.1
     - -42.5
     - -36.3
     - 17.2
   * - 1.80
     - -40
     - 7.63
     - 7.51
     - +0.12
     - 27.6
     - 27.2
     - -41.7
     - -35.4
     - 20.6
   * - 1.80
     - 0
     - 6.86
     - 6.68
     - +0.19
     - 24.6
     - 23.9
     - -42.2
     - -35.8
     - 19.4
   * - 1.80
     - 27
     - 6.38
     - 6.16
     - +0.22
     - 22.7
     - 22.0
     - -42.5
     - -36.2
     - 18.7
   * - 1.80
     - 55
     - 5.90
     - 5.65
     - +0.25
     - 21.0
     - 20.2
     - -42.8
     - -36.5
     - 18.0
   * - 1.80
     - 85
     - 5.43
     - 5.14
     - +0.29
     - 19.4
     - 18.6
     - -43.2
     - -36.9
     - 17.4
   * - 1.85
     - 27
     - 6.83
     - 6.61
     - +0.22
     - 23.4
     - 22.7
     - -42.4
     - -36.0
     - 20.2
   * - 1.90
     - -40
     - 8.53
     - 8.42
     - +0.10
     - 29.2
     - 29.0
     - -41.9
     - -35.3
     - 24.1
   * - 1.90
     - 27
     - 7.26
     - 7.03
     - +0.23
     - 24.1
     - 23.4
     - -42.4
     - -35.9
     - 21.7
   * - 1.90
     - 85
     - 6.31
     - 6.00
     - +0.31
     - 20.7
     - 19.8
     - -42.9
     - -36.5
     - 20.2

Worst over these points at the low level:

- lowest output power 4.40 dBm at 1.70 V, 85 C
- lowest PAE 17.9% at 1.70 V, 85 C
- largest model error 0.31 dB at 1.90 V, 85 C
