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
     - 10.86
     - 10.74
     - +0.11
     - 40.5
     - 38.1
     - -43.5
     - -37.5
     - 145.2
     - none
   * - 1.70
     - 27
     - 10.39
     - 10.14
     - +0.24
     - 37.6
     - 34.2
     - -44.0
     - -39.0
     - 137.4
     - none
   * - 1.70
     - 85
     - 9.97
     - 9.59
     - +0.39
     - 35.1
     - 31.0
     - -44.3
     - -40.2
     - 125.7
     - none
   * - 1.75
     - 27
     - 10.73
     - 10.51
     - +0.22
     - 38.0
     - 34.9
     - -43.8
     - -38.5
     - 124.7
     - none
   * - 1.80
     - -40
     - 11.48
     - 11.45
     - +0.02
     - 41.3
     - 39.2
     - -43.8
     - -39.1
     - 79.2
     - none
   * - 1.80
     - 0
     - 11.22
     - 11.11
     - +0.12
     - 39.5
     - 37.0
     - -43.7
     - -38.5
     - 92.2
     - none
   * - 1.80
     - 27
     - 11.04
     - 10.86
     - +0.18
     - 38.4
     - 35.4
     - -43.8
     - -38.4
     - 100.1
     - none
   * - 1.80
     - 55
     - 10.84
     - 10.60
     - +0.25
     - 37.2
     - 33.8
     - -43.9
     - -38.6
     - 105.3
     - none
   * - 1.80
     - 85
     - 10.63
     - 10.31
     - +0.32
     - 36.0
     - 32.2
     - -44.2
     - -39.1
     - 107.0
     - none
   * - 1.85
     - 27
     - 11.31
     - 11.19
     - +0.13
     - 38.7
     - 35.9
     - -44.1
     - -39.4
     - 73.3
     - none
   * - 1.90
     - -40
     - 11.91
     - 12.07
     - -0.16
     - 41.5
     - 40.0
     - -45.1
     - -44.5
     - 42.9
     - none
   * - 1.90
     - 27
     - 11.55
     - 11.49
     - +0.06
     - 38.9
     - 36.3
     - -44.5
     - -41.3
     - 55.0
     - none
   * - 1.90
     - 85
     - 11.19
     - 10.95
     - +0.24
     - 36.6
     - 33.1
     - -44.4
     - -39.9
     - 65.2
     - none

Worst over these points:

- lowest output power 9.97 dBm at 1.70 V, 85 C
- lowest PAE 35.1% at 1.70 V, 85 C
- highest H2 -43.5 dBc and H3 -37.5 dBc, at 1.70 V, -40 C and 1.70 V, -40 C
- largest model error 0.39 dB at 1.70 V, 85 C
- largest AM-PM 145.2 deg/V at 1.70 V, -40 C, from the core at 50 mV either side of the point

Across the supply sweep at 27 C the output phase moves 101.2 deg/V.
