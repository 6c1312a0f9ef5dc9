Sign-off CPU time
=================

The table gives the time of every bench in the run of ``bash .ci/run`` on commit a9cec50 in a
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
     - 31.8
     - 31.8
     - 15
     - 75
   * - converter
     - 3
     - 24.3
     - 8.3
     - 15
     - 45
   * - conversion_time
     - 2
     - 22.8
     - 11.8
     - 12
     - 60
   * - trim (24 runs for offset_residual and gain_residual, 5 for trim_mismatch)
     - 29
     - 80.5
     - 3.6
     - 60 and 12
     - 12
   * - skew (30 samples at each corner) and skew_trimmed (9 runs)
     - 99
     - 17.7
     - 0.3
     - 60
     - 30
   * - comparator_drift (30 samples at each corner at 0 and 85 C)
     - 180
     - 6.1
     - 0.05
     - 8
     - 30
   * - device_stress
     - 6
     - 2.0
     - 0.4
     - 6
     - 30
   * - dac_steps
     - 3
     - 0.6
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
     - 186.8
     -
     - 240
     -

The whole of ``.ci/run`` took 33.8 minutes and 188.3 CPU minutes by ``time`` (185.8 user, 2.5
system), with the package installation, the logic build, the tests, the layout and its
extraction, and both configurations. Against the shares, converter_gates, converter,
conversion_time and the trim bench are over and the rest are well under. The trim bench takes
under 3 CPU minutes a run, after the shunt option, the merged array and the probe passes
(design-failure note The trim bench on the drawn array). An earlier clean-clone run of the same
benches on commit a4d4bc8 took 194.9 CPU minutes by the same count (88.9 of them in the trim
bench) and gave the same figures to every printed digit. The agreement bench, the model, the logic
bench and the flow are not in the run yet.
