CPU budget
==========

Every bench is bounded by count. pa_steady and pa_package run 120 RF periods with a 2 ps step bound, the wake-up bench runs 720 ns and the two-packet bench 1050 ns with a 4 ps bound, and pa_powerdown 675 ns at a fixed step of a 25th of the RF period. pa_steady, pa_wakeup, pa_levels and pa_package simulate pa_core's extraction, which holds both switch segments, both driver branches, driver_pre, the five enable inverters and the decoupling: 65 devices once fingers are merged. pa_powerdown simulates the whole macro's extraction, the routed sequencer included: 1,141 device lines and 3,024 capacitors, against 946 and 2,274 before the level was added.

We took the cost of one step from the run folders of ``signoff run signoff/jestx.toml`` in the CI run of commit 86453c5 on an 8-core machine, as the time between the deck's cells file and its log, with several runs at a time.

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
     - 106 s
     - 4.1 ms
   * - pa_package
     - tt
     - 25,924
     - 83 s
     - 3.2 ms
   * - pa_wakeup
     - tt
     - 205,833
     - 458 s
     - 2.2 ms
   * - pa_levels
     - tt, 1.9 V
     - 300,185
     - 534 s
     - 1.8 ms
   * - pa_powerdown, extracted macro
     - ff_hot
     - 42,082
     - 931 s
     - 22.1 ms

A whole ``signoff run signoff/jestx.toml`` runs 40 pa_steady runs (four corners at each level and 32 mismatch samples), four pa_package runs, eight pa_wakeup runs, two pa_levels runs, one pa_powerdown run, the block benches that project rows use (32 mismatch runs of driver_block and bias_block), the two logic benches, the model's bench (its block benches at three supplies, the low level's blocks and two pa_steady runs), the sequencer's flow report, and the four planted faults. ``signoff run signoff/pa_core.toml`` adds DRC, LVS, extraction and three short core_block runs, and ``signoff run signoff/jestx_macro.toml`` the macro's DRC, LVS, extraction, LEF check, three macro_wake runs and its planted layout fault. ``signoff run signoff/crossing_cases.toml`` runs pa_steady at the low level at two crossings and pa_levels at one. ``make test`` runs the four configurations side by side, so the last three finish while the first is still simulating. The supply-ramp bench is ``make powerup``, outside CI, about 15 minutes on two cores.

The wall time of the whole CI run (``.ci/run`` in a fresh clone) is printed as its ``ci wall time`` line. On the 8-core machine, the CI run of commit 86453c5 took 1658 s, under the 30-minute aim, of which the rows of ``signoff/jestx.toml`` took 1391 s and its faults 145 s. The configurations of the macro and the core had ended four minutes into that run. pa_powerdown, at 931 s alone, is the longest single run. Its cost of a step has grown from 13.2 ms to 22.1 ms with the level's devices in the macro, and a coarser step misreads the source power in power-down (doc/failures/powerdown_step_source_power.md), so it sets the wall time. The CI run of commit 69ab464, with the trap at 1.98 f0 and signoff/crossing_cases.toml added, took 1241 s: 1064 s for the rows of ``signoff/jestx.toml`` and 116 s for its faults, while the crossing cases took 362 s beside them. An earlier CI run of the design before the trap's change (commit 5d8588e), with the configurations one after another and other simulations sharing the machine, took 2236 s.
