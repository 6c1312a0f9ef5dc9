Sign-off CPU time
=================

The table gives the time of every bench in the run of ``bash .ci/run`` on commit 3ed3562 in a
clean clone, on 8 cores with 8 runs at a time (``signoff run signoff/waitwin.toml -j 8``). Each
run's time is taken from its folder, from the command file written at its start to the last
write of its log. Every ngspice run uses one thread and no more runs than cores were started, so
this time stands for the run's CPU time. The share is the plan's guide for each bench, out of a
budget of 240 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
     - Longest run, minutes
     - Share, CPU minutes
     - minutes setting
   * - converter_gates
     - 1
     - 42.3
     - 42.3
     - 15
     - 75
   * - converter
     - 3
     - 34.5
     - 11.8
     - 15
     - 45
   * - conversion_time
     - 2
     - 30.6
     - 15.8
     - 12
     - 60
   * - skew (30 samples at each corner) and skew_trimmed (9 runs)
     - 99
     - 76.5
     - 0.9
     - 60
     - 30
   * - comparator_drift (30 samples at 0 and 85 C, tt in this run)
     - 60
     - 2.4
     - 0.04
     - 8
     - 30
   * - device_stress
     - 6
     - 2.5
     - 0.4
     - 6
     - 30
   * - faults (dac_bit2_weight: its build and conversion_corners at three corners)
     - 7
     - 43.8
     - 11.2
     - 15
     - 45
   * - cdac_array configuration (DRC, LVS, extraction, bit weights, its fault)
     - 1
     - 0.4
     - 0.4
     - 12
     -
   * - total
     -
     - 233.1
     -
     - 240
     -

The whole of ``.ci/run`` took 55.6 minutes and 222.8 CPU minutes by ``time`` (220.4 user, 2.4 system),
tests and builds included, and ended SIGNOFF FAIL on one stale pending row (comparator_drift,
mended after it by naming the row's corners). The trim bench is not in it: on
the drawn array its first pass alone took about 13 minutes with eight runs at a time, so its 24
runs and the five of trim_mismatch (shares 60 and 12) would have held CI past its 120 minutes
(see the design-failure note The trim bench on the drawn array). The agreement bench waits for
the model. The comparator_drift row ran at tt alone in this run, because a row with samples runs
at the typical corner unless it names its corners. It now names all three, which adds 120
samples, about 6 CPU minutes by ``signoff sim`` after the run. The run is over its shares in the
converter benches, conversion_time and skew, and inside the 240 CPU minutes only because the
trim bench is left out, as signoff/pending records under cpu_budget.
