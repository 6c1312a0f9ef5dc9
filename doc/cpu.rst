Sign-off CPU time
=================

The table gives the time of every bench in the run of ``bash .ci/run`` on commit a4d4bc8 in a
clean clone, on 8 cores with 8 runs at a time (``signoff run signoff/waitwin.toml -j 8``). Each
run's time is taken from its folder, from the command file written at its start to the last
write of its log (and of its post script's log). Every ngspice run uses one thread and no more
runs than cores were started, so this time stands for the run's CPU time. The share is the
plan's guide for each bench, out of a budget of 240 CPU minutes. The Magic extraction behind
the benches (``make extracted``) is counted with the build below.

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
     - 33.3
     - 33.3
     - 15
     - 75
   * - converter
     - 3
     - 27.7
     - 9.4
     - 15
     - 45
   * - conversion_time
     - 2
     - 20.3
     - 10.6
     - 12
     - 60
   * - trim (24 runs for offset_residual and gain_residual, 5 for trim_mismatch)
     - 29
     - 88.9
     - 3.8
     - 60 and 12
     - 12
   * - skew (30 samples at each corner) and skew_trimmed (9 runs)
     - 99
     - 16.3
     - 0.3
     - 60
     - 30
   * - comparator_drift (30 samples at each corner at 0 and 85 C)
     - 180
     - 5.2
     - 0.04
     - 8
     - 30
   * - device_stress
     - 6
     - 1.7
     - 0.35
     - 6
     - 30
   * - dac_steps
     - 3
     - 0.5
     - 0.2
     - -
     - 30
   * - faults (dac_bit2_weight: its patch and dac_steps at three corners)
     - 8
     - 0.6
     - 0.2
     - 15
     - 30
   * - cdac_array configuration (DRC, LVS, extraction, bit weights, its fault)
     - 3
     - 0.4
     - 0.1
     - 12
     - -
   * - total
     -
     - 194.9
     -
     - 240
     -

The whole of ``.ci/run`` took 35.4 minutes and 196.4 CPU minutes by ``time`` (194.2 user, 2.2
system), with the package installation, the logic build, the tests, the layout and its
extraction, and both configurations. Against the shares, converter_gates, converter,
conversion_time and the trim bench are over and the rest are well under. The trim bench takes
about 3 CPU minutes a run (the bench prints its own CPU time, 88.4 minutes over the 29 runs),
after the shunt option, the merged array and the probe passes (design-failure note The trim
bench on the drawn array). The agreement bench, the model, the logic bench and the flow are not
in the run yet.
