CPU budget
==========

Every bench is bounded by count. pa_steady runs 120 RF periods with a 2 ps step bound, and the wake-up and power-down benches run 720 ns with a 4 ps bound. The whole-amplifier benches simulate pa_core's extraction, 189 devices and 62 wiring capacitors in place of the schematic's 21 devices, which costs about eight times more a step than the schematic (0.15 ms).

We took the cost of one step from the run folders of ``signoff run signoff/jestx.toml`` on an 8-core machine, as the time between the deck's cells file and its raw file or, for pa_powerdown, which writes none, its log, with seven runs at a time, so the figures include the sharing of the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Time points
     - Transient time
     - Cost of one step
   * - pa_steady
     - tt
     - 25,930
     - about 30 s
     - 1.2 ms
   * - pa_wakeup
     - tt
     - 204,376
     - about 227 s
     - 1.1 ms
   * - pa_powerdown, routed sequencer at transistor level
     - ff_hot
     - 42,611
     - about 277 s, run alone
     - 6.5 ms

A whole ``signoff run signoff/jestx.toml`` runs 36 pa_steady runs (four corners and 32 mismatch samples), eight pa_wakeup runs, one pa_powerdown run, the block benches that project rows use (32 mismatch runs of driver_block and bias_block), the two logic benches, the model's bench (its block benches and a pa_steady run, four at a time), the sequencer's flow report, and the three planted faults. ``signoff run signoff/pa_core.toml`` adds DRC, LVS, extraction and three short core_block runs.

The wall time of the whole CI run (``.ci/run`` in a fresh clone) is printed as its ``ci wall time`` line. On the 8-core machine, the CI run of commit 591c6f6 took 1253 s, of which the rows of ``signoff/jestx.toml`` took 645 s and its faults 482 s, and the builds (netlists, layout, the co-simulation library and the sequencer's flow), pytest and the pa_core configuration the other 126 s. ``/usr/bin/time`` around that run counted 75 CPU-minutes, so on 2 cores the whole CI should take at least 38 minutes.
