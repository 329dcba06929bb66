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
     - 10.81
     - -0.33
     - 36.3
     - 38.0
     - -43.7
     - -36.1
     - 191.4
     - none
   * - 1.70
     - 27
     - 9.92
     - 10.17
     - -0.25
     - 32.9
     - 34.0
     - -44.1
     - -36.6
     - 169.8
     - none
   * - 1.70
     - 85
     - 9.36
     - 9.53
     - -0.17
     - 29.9
     - 30.5
     - -44.6
     - -36.9
     - 154.0
     - none
   * - 1.75
     - 27
     - 10.31
     - 10.53
     - -0.22
     - 33.5
     - 34.6
     - -44.0
     - -36.7
     - 161.1
     - none
   * - 1.80
     - -40
     - 11.25
     - 11.49
     - -0.24
     - 37.4
     - 39.0
     - -43.4
     - -36.4
     - 170.4
     - none
   * - 1.80
     - 0
     - 10.91
     - 11.13
     - -0.22
     - 35.4
     - 36.7
     - -43.7
     - -36.6
     - 159.1
     - none
   * - 1.80
     - 27
     - 10.67
     - 10.88
     - -0.20
     - 34.0
     - 35.2
     - -43.8
     - -36.7
     - 152.1
     - none
   * - 1.80
     - 55
     - 10.42
     - 10.59
     - -0.18
     - 32.5
     - 33.5
     - -44.1
     - -36.8
     - 144.9
     - none
   * - 1.80
     - 85
     - 10.13
     - 10.27
     - -0.14
     - 31.0
     - 31.7
     - -44.3
     - -36.9
     - 137.7
     - none
   * - 1.85
     - 27
     - 11.01
     - 11.20
     - -0.19
     - 34.4
     - 35.6
     - -43.7
     - -36.7
     - 142.3
     - none
   * - 1.90
     - -40
     - 11.89
     - 12.09
     - -0.20
     - 38.1
     - 39.7
     - -43.2
     - -36.6
     - 144.3
     - none
   * - 1.90
     - 27
     - 11.32
     - 11.51
     - -0.19
     - 34.7
     - 36.1
     - -43.6
     - -36.7
     - 132.1
     - none
   * - 1.90
     - 85
     - 10.80
     - 10.93
     - -0.13
     - 31.8
     - 32.7
     - -44.1
     - -36.8
     - 120.6
     - none

Worst over these points:

- lowest output power 9.36 dBm at 1.70 V, 85 C
- lowest PAE 29.9% at 1.70 V, 85 C
- highest H2 -43.2 dBc and H3 -36.1 dBc, at 1.90 V, -40 C and 1.70 V, -40 C
- largest model error 0.33 dB at 1.70 V, -40 C
- largest AM-PM 191.4 deg/V at 1.70 V, -40 C, from the core at 50 mV either side of the point

Across the supply sweep at 27 C the output phase moves 151.8 deg/V.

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
     - 6.51
     - 6.39
     - +0.12
     - 25.5
     - 24.8
     - -42.3
     - -35.6
     - 17.2
   * - 1.70
     - 27
     - 5.31
     - 5.10
     - +0.20
     - 20.9
     - 20.0
     - -43.4
     - -36.6
     - 15.8
   * - 1.70
     - 85
     - 4.39
     - 4.13
     - +0.26
     - 17.8
     - 16.9
     - -44.4
     - -37.4
     - 14.8
   * - 1.75
     - 27
     - 5.86
     - 5.64
     - +0.21
     - 21.8
     - 21.0
     - -43.4
     - -36.4
     - 17.2
   * - 1.80
     - -40
     - 7.62
     - 7.49
     - +0.13
     - 27.6
     - 27.1
     - -42.6
     - -35.5
     - 20.6
   * - 1.80
     - 0
     - 6.85
     - 6.65
     - +0.20
     - 24.5
     - 23.8
     - -43.0
     - -36.0
     - 19.4
   * - 1.80
     - 27
     - 6.37
     - 6.14
     - +0.23
     - 22.7
     - 21.9
     - -43.3
     - -36.3
     - 18.7
   * - 1.80
     - 55
     - 5.89
     - 5.63
     - +0.26
     - 21.0
     - 20.1
     - -43.7
     - -36.6
     - 18.0
   * - 1.80
     - 85
     - 5.42
     - 5.12
     - +0.30
     - 19.4
     - 18.5
     - -44.1
     - -37.0
     - 17.4
   * - 1.85
     - 27
     - 6.82
     - 6.59
     - +0.23
     - 23.4
     - 22.6
     - -43.3
     - -36.2
     - 20.1
   * - 1.90
     - -40
     - 8.51
     - 8.40
     - +0.12
     - 29.1
     - 28.8
     - -42.7
     - -35.4
     - 24.1
   * - 1.90
     - 27
     - 7.25
     - 7.01
     - +0.24
     - 24.1
     - 23.3
     - -43.3
     - -36.0
     - 21.7
   * - 1.90
     - 85
     - 6.30
     - 5.98
     - +0.32
     - 20.6
     - 19.8
     - -43.8
     - -36.6
     - 20.2

Worst over these points at the low level:

- lowest output power 4.39 dBm at 1.70 V, 85 C
- lowest PAE 17.8% at 1.70 V, 85 C
- largest model error 0.32 dB at 1.90 V, 85 C
