CPU budget
==========

Every bench is bounded by count: pa_steady runs 81 RF periods with a 2 ps step bound, and the wake-up and power-down benches run 720 ns with a 4 ps bound. We measured the cost of one step by running each deck of the last ``signoff run`` once more on one thread, with ngspice's ``rusage`` added, on the 8-core machine of this session. The netlists are the schematics with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Time points
     - Transient time
     - Cost of one step
   * - pa_steady
     - tt
     - 17,506
     - 2.6 s
     - 0.15 ms
   * - pa_wakeup
     - tt
     - 202,147
     - 29.6 s
     - 0.15 ms
   * - pa_powerdown
     - ff_hot
     - 203,971
     - 28.3 s
     - 0.14 ms

A whole ``signoff run signoff/jestx.toml`` runs 36 pa_steady runs (four corners and 32 mismatch samples), eight pa_wakeup runs, one pa_powerdown run, the two logic benches and the two planted faults. It took 88 s of wall time and 6.9 CPU-minutes on 8 cores. On 2 cores it should take near 4 minutes.

An extracted core simulated finger by finger is expected to cost up to twice as much a step. The 30-minute aim for CI then still holds.

The wall time of the whole CI run (``.ci/run`` in a fresh clone) is printed as its ``ci wall time`` line. The run that closed the first working amplifier took 106 s.
