Sign-off CPU time
=================

The table gives the time of every bench in the run of ``bash .ci/run`` on commit 64cd09e in a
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
     - 157.7
     - 4.9
     - 45
     - 15
   * - agreement
     - 3
     - 70.7
     - 24.3
     - 25 with converter
     - 60
   * - skew (30 samples at each corner)
     - 90
     - 35.7
     - 0.5
     - 22 with skew_trimmed
     - 30
   * - conversion_time
     - 2
     - 22.8
     - 11.8
     - 13
     - 30
   * - converter_gates
     - 1
     - 22.0
     - 22.0
     - 12
     - 60
   * - model (every corner at 0 and 85 C)
     - 6
     - 16.8
     - 2.9
     - 7
     - 10
   * - converter
     - 3
     - 14.6
     - 5.0
     - 25 with agreement
     - 20
   * - comparator_drift (30 samples at each corner at 0 and 85 C)
     - 180
     - 9.4
     - 0.1
     - 6
     - 30
   * - gain_sweep (every corner at 0 and 85 C, 1.7 and 1.9 V)
     - 12
     - 7.8
     - 1.2
     - -
     - 5
   * - skew_trimmed (three pre-trim gains at each corner)
     - 9
     - 6.5
     - 0.8
     - 22 with skew
     - 5
   * - flow
     - 1
     - 5.7
     - 5.7
     - 4 with logic
     - 20
   * - device_stress
     - 6
     - 4.1
     - 0.7
     - 3 with dac_steps
     - 30
   * - dac_steps
     - 3
     - 1.2
     - 0.4
     - 3 with device_stress
     - 30
   * - logic
     - 1
     - 0.4
     - 0.4
     - 4 with flow
     - 30
   * - faults: bootstrap_follower_ground (sndr, six runs), dac_bit2_weight (dac_steps, three), logic_offset_trim_late (logic)
     - 10
     - 13.7
     - 2.3
     - 8
     - -
   * - total of the benches
     -
     - 389.1
     -
     - 145
     -

The whole of ``.ci/run`` took 56.6 minutes and 384.8 CPU minutes by ``times`` at its end (381.1
user, 3.6 system), with the package installation, the logic build, the table check, the tests
(214 passed, 1 expected failure), the layout and its extraction, and both configurations. The
array's own configuration ended SIGNOFF PASS and waitwin SIGNOFF OPEN. Every bench stayed inside
its minutes setting.

The host ran slowly during this run. The dac_steps deck at tt took 25.2 s in its run folder (at
20:09, among seven other runs), against 13.4 s in the clean-clone run on commit 8f1c296, where
the whole of ``.ci/run`` took 293.1 CPU minutes. On this machine the same deck has taken from
13.4 to 25 s from one hour to the next, so the figures above hold for the speed of this run
only.

The run is over its budget of 150 CPU minutes and 30 minutes of wall time, and its longest run
(agreement at tt, 24.3 minutes) is over 20 minutes. Against the run on commit 8f1c296 the trim
bench holds nine more runs (gain_residual_inside, 157.7 CPU minutes for 38 runs against 98.7
for 29), and gain_sweep is new (7.8). A trim run took 4.2 CPU minutes on average here and 3.4
there, 1.2 times as long, where the dac_steps deck took 1.9 times as long. The same benches on
commit 90114d2, whose figures the README and datasheet give, took 423.0 CPU minutes and 63.0
minutes on a host that ran the dac_steps deck in 24.9 s.

Changes that were measured and not kept are in the design-failure notes: a looser ngspice
tolerance (converter_reltol, trim_bench_tolerance), the trim bench's switches driven without
their own logic (trim_bench_switch_logic), the trim passes in one transient
(trim_bench_shared_transient), a shorter residual search (trim_residual_search_length) and
one-level probes (trim_probe_one_level). The overrun stands in signoff/pending.
