Sign-off CPU time
=================

The table gives the time of every bench in the run of ``bash .ci/run`` on commit 90114d2 in a
clean clone, on 8 cores with 8 runs at a time (``signoff run signoff/waitwin.toml -j 8``). Each
run's time is taken from its folder, from the command file written at its start to the last
write of its log (and of its post script's log). Every ngspice run uses one thread and no more
runs than cores were started, so this time stands for the run's CPU time. A fault's own folder,
which spans the runs it holds, is not counted again. The share is the plan's guide for each
bench, out of a budget of 150 CPU minutes for the whole of ``.ci/run``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
     - Longest run, minutes
     - Share, CPU minutes
     - minutes setting
   * - trim (24 runs for offset_residual and gain_residual, 9 for gain_residual_inside, 5 for trim_mismatch)
     - 38
     - 186.0
     - 5.4
     - 45
     - 15
   * - agreement
     - 3
     - 77.8
     - 26.3
     - 25 with converter
     - 60
   * - skew (30 samples at each corner)
     - 90
     - 39.0
     - 0.5
     - 22 with skew_trimmed
     - 30
   * - conversion_time
     - 2
     - 25.5
     - 13.3
     - 13
     - 30
   * - converter_gates
     - 1
     - 25.5
     - 25.5
     - 12
     - 60
   * - model (every corner at 0 and 85 C)
     - 6
     - 18.7
     - 3.3
     - 7
     - 10
   * - converter
     - 3
     - 16.6
     - 5.7
     - 25 with agreement
     - 20
   * - comparator_drift (30 samples at each corner at 0 and 85 C)
     - 180
     - 10.3
     - 0.1
     - 6
     - 30
   * - gain_sweep (every corner at 0 and 85 C, 1.7 and 1.9 V)
     - 12
     - 8.9
     - 1.5
     - -
     - 5
   * - skew_trimmed (three pre-trim gains at each corner)
     - 9
     - 7.1
     - 0.8
     - 22 with skew
     - 5
   * - flow
     - 1
     - 5.9
     - 5.9
     - 4 with logic
     - 20
   * - device_stress
     - 6
     - 4.9
     - 0.8
     - 3 with dac_steps
     - 30
   * - dac_steps
     - 3
     - 1.3
     - 0.4
     - 3 with device_stress
     - 30
   * - logic
     - 1
     - 0.5
     - 0.5
     - 4 with flow
     - 30
   * - faults: bootstrap_follower_ground (sndr, six runs), dac_bit2_weight (dac_steps, three), logic_offset_trim_late (logic)
     - 10
     - 14.1
     - 2.2
     - 8
     - -
   * - total of the benches
     -
     - 442.1
     -
     - 145
     -

The whole of ``.ci/run`` took 63.0 minutes and 423.0 CPU minutes by ``times`` at its end (419.0
user, 4.0 system), with the package installation, the logic build, the table check, the tests
(209 passed, 1 expected failure), the layout and its extraction, and both configurations. The
array's own configuration ended SIGNOFF PASS and waitwin SIGNOFF OPEN. Every bench stayed inside
its minutes setting.

The host ran slowly during this run. The dac_steps deck at tt took 24.9 s in its run folder (at
19:08, among seven other runs), against 13.4 s in the clean-clone run on commit 8f1c296, where
the whole of ``.ci/run`` took 293.1 CPU minutes. On this machine the same deck has taken from
13.4 to 25 s from one hour to the next, so the figures above hold for the speed of this run
only.

The run is over its budget of 150 CPU minutes and 30 minutes of wall time, and its longest run
(agreement at tt, 26.3 minutes) is over 20 minutes. Against the run on commit 8f1c296 the trim
bench holds nine more runs (gain_residual_inside, 186.0 CPU minutes for 38 runs against 98.7
for 29), and gain_sweep is new (8.9). A trim run took 4.9 CPU minutes on average here and 3.4
there, 1.4 times as long, where the dac_steps deck took 1.9 times as long.

Changes that were measured and not kept are in the design-failure notes: a looser ngspice
tolerance (converter_reltol, trim_bench_tolerance), the trim bench's switches driven without
their own logic (trim_bench_switch_logic), the trim passes in one transient
(trim_bench_shared_transient), a shorter residual search (trim_residual_search_length) and
one-level probes (trim_probe_one_level). The overrun stands in signoff/pending.
