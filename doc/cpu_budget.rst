CPU budget
==========

Every bench is bounded by count. pa_steady and pa_package run 120 RF periods with a 2 ps step bound, the wake-up bench runs 720 ns with a 4 ps bound, and pa_powerdown 675 ns at a fixed step of a 25th of the RF period. pa_steady, pa_wakeup and pa_package simulate pa_core's extraction, which now holds driver_pre, the enable inverters and the decoupling: 266 device lines (53 devices once fingers are merged) and 107 wiring capacitors. pa_powerdown simulates the whole macro's extraction, the routed sequencer included: 946 device lines and 2,274 capacitors.

We took the cost of one step from the run folders of ``signoff run signoff/jestx.toml`` in the CI run of commit 09715da on an 8-core machine, as the time between the deck's cells file and its log, with several runs at a time. ``make powerup`` ran on two more cores during part of that run, so the figures include the sharing of the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Time points
     - Run time
     - Cost of one step
   * - pa_steady
     - tt
     - 25,930
     - 64 s
     - 2.5 ms
   * - pa_package
     - tt
     - 25,927
     - 47 s
     - 1.8 ms
   * - pa_wakeup
     - tt
     - 205,843
     - 424 s
     - 2.1 ms
   * - pa_powerdown, extracted macro
     - ff_hot
     - 42,089
     - 554 s
     - 13.2 ms

A whole ``signoff run signoff/jestx.toml`` runs 36 pa_steady runs (four corners and 32 mismatch samples), four pa_package runs, eight pa_wakeup runs, one pa_powerdown run, the block benches that project rows use (32 mismatch runs of driver_block and bias_block), the two logic benches, the model's bench (its block benches and a pa_steady run), the sequencer's flow report, and the three planted faults. ``signoff run signoff/pa_core.toml`` adds DRC, LVS, extraction and three short core_block runs, and ``signoff run signoff/jestx_macro.toml`` the macro's DRC, LVS, extraction, LEF check, three macro_wake runs and its planted layout fault. The supply-ramp bench is ``make powerup``, outside CI, about 15 minutes on two cores.

The wall time of the whole CI run (``.ci/run`` in a fresh clone) is printed as its ``ci wall time`` line. On the 8-core machine, the CI run of commit 09715da took 1257 s, of which the rows of ``signoff/jestx.toml`` took 951 s and its faults 103 s, and the macro's and the core's configurations about 80 s together. pa_powerdown, at 554 s alone, is the longest single run, so the rows cannot finish sooner than about ten minutes on any number of cores.
