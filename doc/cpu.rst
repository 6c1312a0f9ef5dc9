Sign-off CPU time
=================

The table gives the time of every bench in the run of ``bash .ci/run`` on commit 8f1c296 in a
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
   * - trim (24 runs for offset_residual and gain_residual, 5 for trim_mismatch)
     - 29
     - 98.7
     - 4.4
     - 45
     - 15
   * - agreement
     - 3
     - 64.0
     - 22.3
     - 25 with converter
     - 60
   * - skew (30 samples at each corner)
     - 90
     - 27.3
     - 0.5
     - 22 with skew_trimmed
     - 30
   * - conversion_time
     - 2
     - 19.4
     - 9.8
     - 13
     - 30
   * - converter_gates
     - 1
     - 18.7
     - 18.7
     - 12
     - 60
   * - converter
     - 3
     - 14.6
     - 5.4
     - 25 with agreement
     - 20
   * - model (every corner at 0 and 85 C)
     - 6
     - 11.0
     - 2.0
     - 7
     - 10
   * - comparator_drift (30 samples at each corner at 0 and 85 C)
     - 180
     - 8.7
     - 0.1
     - 6
     - 30
   * - skew_trimmed (three pre-trim gains at each corner)
     - 9
     - 5.1
     - 0.8
     - 22 with skew
     - 5
   * - flow
     - 1
     - 4.7
     - 4.7
     - 4 with logic
     - 20
   * - device_stress
     - 6
     - 2.4
     - 0.5
     - 3 with dac_steps
     - 30
   * - dac_steps
     - 3
     - 0.9
     - 0.4
     - 3 with device_stress
     - 30
   * - logic
     - 1
     - 0.3
     - 0.3
     - 4 with flow
     - 30
   * - faults: bootstrap_follower_ground (sndr, six runs), dac_bit2_weight (dac_steps, three), logic_offset_trim_late (logic)
     - 10
     - 13.7
     - 2.4
     - 8
     - -
   * - total of the benches
     -
     - 289.5
     -
     - 145
     -

The whole of ``.ci/run`` took 50.7 minutes and 293.1 CPU minutes by ``times`` at its end (289.5
user, 3.6 system), with the package installation, the logic build, the table check, the tests
(205 passed, 1 expected failure), the layout and its extraction, and both configurations. The
array's own configuration ended SIGNOFF PASS and waitwin SIGNOFF OPEN. Every bench stayed inside
the minutes setting it had then (agreement 32, converter_gates 30, conversion_time 15, converter
12, trim 10 and flow 10). The settings in the table were raised after the run to cover the host's
speed, which moves by 1.7 times, so that a slow hour does not time a bench out.

The host's speed moved during the session. The dac_steps deck at tt took 13.4 s in its run
folder during this CI run (at 04:11, among seven other runs), and 23.4 s in the same folder
timing when it was run alone 25 minutes after the run ended. ``signoff sim signoff/waitwin.toml
dac_steps --corner tt`` took 16.4 s of wall time at the start of the session and 25 to 27 s
after the run. The same benches can therefore take about 1.7 times as long on this machine from
one hour to the next, and the figures above hold for the speed of the run itself.

The run is over its budget of 150 CPU minutes and 30 minutes of wall time, and its longest run
(agreement at tt, 22.3 minutes) is over 20 minutes. Against the clean-clone run on commit 5e79e51
(254.6 CPU minutes by run folders), converter_gates fell from 36.9 to 18.7 CPU minutes (three
levels a channel), conversion_time from 26.2 to 19.4 (one conversion a channel), the converter
bench from 26.2 to 14.6 (three levels a channel) and the trim bench's runs by about a tenth each
in side-by-side runs. The agreement bench grew from 22.2 to 64.0 CPU minutes, because it now
compares 16 codes a channel on a 1.7647 MHz sine where it compared six, and each 50 ns of the
whole converter on that sine costs about 35 CPU seconds. skew_trimmed runs on its own bench
(5.1), and the model bench (11.0) and its fault (12.4) grew with the DAC deck's twelve gain codes
and the comparator's reset terms.

Changes that were measured and not kept are in the design-failure notes: a looser ngspice
tolerance (converter_reltol, trim_bench_tolerance), the trim bench's switches driven without
their own logic (trim_bench_switch_logic), the trim passes in one transient
(trim_bench_shared_transient), a shorter residual search (trim_residual_search_length) and
one-level probes (trim_probe_one_level). The overrun stands in signoff/pending.
