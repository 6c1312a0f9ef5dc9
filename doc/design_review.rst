Design review
=============

The architecture was reviewed before design work began. Each finding below gives the failing
case found in the plan, its severity, the fix taken, and the test or run that covers it. The
figures named in the last column come from the sign-off run recorded in the README, on
transistors with the capacitor array extracted, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - Row
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - At 160 MHz the DAC half period (3.125 ns) could not hold the logic path (about 1.5 ns at
       ss) and the MSB step through the reference inductance, so resolved_ns came to about 101 ns.
     - 120 MHz clock with 12 phases a channel, 0.4 nF between vrefp and vrefn
       (reference_decap), DAC budget counts the logic path.
     - conversion_time row: gate-level logic, both channels, ss at 0 and 85 C.
   * - R2
     - serious
     - One channel's MSB step disturbs the other channel's late strobes by up to 0.49 LSB near
       full scale, and no bench had real logic delay with both channels at ss.
     - Both channels run together in conversion_time with gate-level logic and near-full-scale
       codes. The d_cosim bridges carry the gate-level clock-to-control delay of each corner.
     - conversion_time row; converter bench at ss.
   * - R3
     - serious
     - A 01v8 vcm leg has about 50 mV of overdrive at ss, 1.7 V, 0 C.
     - vcm legs of dac_switch and gain_trim_switch are nfet_01v8_lvt and pfet_01v8_lvt. In
       dac_switch they measure 860 ohm against 830 and 900 ohm for the reference legs at that
       corner.
     - conversion_time row; skew row (the skew bench holds every dac_switch).
   * - R4
     - fatal
     - A switch sized for settling (2 um) gives 88 ps of skew at 3 sigma.
     - bootstrap_switch is 40 um at L = 0.15 (about 30 ohm at ss). Every sample_driver device is
       4 um or wider.
     - skew row, 30 mismatch samples at each corner.
   * - R5
     - serious
     - Rounding both channels to a common target lets their errors add (0.156 % worst gain
       residual).
     - choose_codes keeps B at its best codes and trims A onto B, choosing the pair together.
     - tests/test_trim.py, code choice over 10,000 pre-trim values (worst 0.50 step for offset
       and 0.51 step for gain, against 0.55); offset_residual and gain_residual rows.
   * - R6
     - serious
     - Logic power of about 0.55 mW at 160 MHz pushed the total to 1.25 mW.
     - 120 MHz, clock gating of the DAC, offset and output registers (10 kit clock gates).
     - power row, measured with the logic as kit transistors in converter_gates.
   * - R7
     - serious
     - The CPU budget of the sign-off run did not close.
     - converter_gates at three levels a channel, trim bisection one sample and one
       strobe a step, circuit faults on short rows, a CPU share for each bench.
     - The CI run's time, recorded at each landing.
   * - R8
     - serious
     - Levels 64 LSB apart hide any low-bit weight error behind the offset fit.
     - Level spacings are no power-of-two number of LSB, and the converter measurement fails when
       any bit of either channel never takes both values.
     - conversion_typical and conversion_corners rows; tests/test_measure.py; the planted fault
       dac_bit2_weight.
   * - R9
     - serious
     - The trim rows added the pre-trim mismatch as an ideal source, so nothing drifted.
     - The trim bench shifts the threshold of one input device of channel A's comparator and adds
       MIM capacitance on A's top plates.
     - offset_residual and gain_residual rows, and trim_mismatch_offset and trim_mismatch_gain
       (five samples at tt). The comparator_drift row (30 samples at each corner at 0 and 85 C,
       schematic, `signoff sim`) gives 0.249 mV at tt but 0.450 mV at ss, 85 C and 0.309 mV at
       ff, 0 C with the 0.5 um input pair, where the latch nmos dominate, so it stands in
       signoff/pending.
   * - R10
     - serious
     - A model with identical channels shows no interleave spur.
     - The model takes the worst sign of the pre-trim mismatch, the trim procedure and drift from
       block simulations.
     - sndr row: the model bench at every corner at 0 and 85 C, 55.7 to 56.9 dB, with the
       pre-trim mismatch in both signs and the skew and drift bounds; interleave_spur printed,
       -65.2 to -65.0 dBc at tt and ff (unmet stretch row).
   * - R11
     - serious
     - Nothing ran the trim procedure against the circuit, so a sign slip passed every row.
     - The trim bench chooses codes with the procedure's own choose_codes. The agreement bench
       runs with trim codes near the ends of their ranges.
     - offset_residual and gain_residual rows; model_agreement row with A at offset +63 and
       gain 63 and B at offset -63 and gain 0, 1 LSB at tt, ss and ff.
   * - R12
     - minor
     - DAC controls set on one edge and cleared on the other, from two flops.
     - One-hot registered pair (raise, lower) a bit, set and cleared on falling edges only.
     - converter rows; the logic bench's self-checking testbench checks the one-hot pairs at
       every phase (0 failures in Verilator and Icarus).
   * - R13
     - minor
     - The voltage rule counted the switch's gate-to-bulk voltage.
     - Rule restated for gate, source and drain.
     - device_stress_terminal, device_stress_thick_terminal and device_stress_junction rows at
       every corner and both temperature ends. The rebuilt switch meets all three (at most
       1.935 V, 3.23 V against 5.0 V and 0.226 V, schematic, `signoff sim`), as the
       design-failure note Bootstrap switch terminal voltages records.
   * - R14
     - minor
     - A drawn array judged only in a configuration of kind models runs no DRC or LVS.
     - The array gets its own configuration of kind analog once drawn.
     - The array's own configuration of kind analog (signoff/cdac_array.toml): DRC, LVS,
       extraction and its bit-weight row, with the planted fault cdac_swapped_units caught by
       its LVS.

The first cut was reviewed in the same way. Its findings follow.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - Row
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R15
     - fatal
     - Every gain-trim vcm leg was one 1 um lvt gate (about 11 kohm at ss), so A at gain code 31
       and B at 32 gave -50.2 ps of skew at ss, 1.7 V, 0 C.
     - gain_trim_switch's vcm leg scales with its capacitor, one dac_switch leg set per 148 fF
       (gain_trim_switch to gain_trim_switch_32). On the drawn array the gain capacitors sit
       together beside the ports with their buses next to the array, and the top leg is one
       small nmos, so that an unselected bit's load stays small against its capacitor.
     - skew_trimmed row, run as trim leaves the channels (R21): met at every corner, -2.83 to
       2.49 ps, since the gain trim's unit switches and rows of R24 (clean-clone CI run on commit
       90114d2). gain_residual row, met (-0.112 to 0.090 % over the 24 runs of that CI run).
   * - R16
     - serious
     - The same leg left 3 LSB of tail on the top plate 4.17 ns after the MSB step at ss, 0 C,
       the likely cause of the unmet conversion_time and of the 0.556 % gain residual at ss,
       85 C.
     - As R15.
     - conversion_time row on the extracted array (82.2 and 80.0 ns in the CI run on commit a9cec50); gain_residual
       row.
   * - R17
     - serious
     - The skew bench ramped for 1.5 ns after a 0.67 ns step, so it could not see a tracking
       pole slower than about 0.5 ns.
     - Each channel samples a steady 0.08 V/ns ramp that runs through its whole 12.5 ns of
       tracking, once rising and once falling, so the channel's delay is free of its
       charge-injection offset.
     - skew and skew_trimmed rows.
   * - R18
     - serious
     - At ff, 1.9 V, vin 1.5 V the bootstrap switch's xoff_cascode saw 2.33 V at turn-off, and
       cap_bottom swung to -0.55 V at track start.
     - See the design-failure note Bootstrap switch terminal voltages.
     - device_stress_terminal and device_stress_junction rows (benches/device_stress.sp).
   * - R19
     - serious
     - The sign-off run took 75 minutes on 8 cores, and a trim run needed about 25 CPU
       minutes against 2.
     - Kit devices sized by subcircuit parameters cost ngspice a copy of their model cards each,
       so the scaled switches are written out size by size. Every bench runs with a 1 Tohm
       shunt on each node, which cut the trim bench's Newton iterations by a factor of 3.6, and
       simulates the extracted array with its parallel units merged. The trim bench runs in one
       ngspice session, and only the first and residual passes search for the offset; the gain
       and the second pass come from the top-plate voltage at two probe levels. The converter
       bench runs three levels a channel, the skew deck holds the sampling network with the idle DAC
       bits on one switch a side, and the planted low-bit fault is caught by the short
       dac_steps row.
     - The table in doc/cpu.rst (Sign-off CPU time), from the closing CI run: 186.8 CPU
       minutes with every row of the specification that is built, the trim bench included.
   * - R20
     - minor
     - The kit's quasi-static model gives the 0.4 nF reference bank about 1 mohm of series
       resistance against about 0.1 ohm by hand.
     - reference_decap carries 0.12 ohm in series with the bank, so every bench has it.
     - conversion_time and converter rows.

The design with its model, logic and datasheet was reviewed in the same way, by reading its
cells, benches, model and datasheet and by short simulations of the suspected faults. Its
findings follow. One proposed repair was worked through before it was built and is not taken
(R25).

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - Row
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R21
     - serious
     - The skew_trimmed row set A's trimmed gain code without the capacitance that the code
       corrects, a state that trim never leaves: A at code 13 read -4.79 ps at tt without the
       +2 % of top-plate MIM and -0.67 ps with it (schematic array).
     - skew_trimmed is a bench of its own (``benches/skew_trimmed.py``). It adds the trim bench's
       pre-trim gain mismatch as kit MIM on every top plate (2 % on both channels and -2, 0 or
       +2 % more on A), measures both top plates' capacitance at 27 C and 1.8 V, lets the trim
       procedure's ``first_pass_codes`` and ``second_pass_codes`` choose the gain codes, and runs
       the skew deck at the corner with that MIM and those codes, without mismatch.
     - skew_trimmed row, every corner: -0.81 to 0.34 ps at tt, -2.83 to 2.49 ps at ss and -2.59 to -2.30 ps at ff, met (clean-clone CI run on commit 90114d2).
   * - R22
     - serious
     - The agreement bench handed the model the transistors' track-fall times, and the model
       added the delay that the skew deck measures from the nominal clock edge, so the
       clock-to-track delay (177 to 321 ps) was counted twice, 0.84 LSB at tt and 1.2 LSB at ss
       near the sine's zero crossings. Six codes a channel could not show it.
     - The model samples at the nominal rising clock edge of each code. The sine is 1.7647 MHz
       (3/17 of the channel rate) at 0.68 V peak, 17 conversions a channel, and each channel must
       give at least 16 distinct compared codes over at least 768 codes of range, the start-up
       code excluded. A test shows a double-counted 225 ps delay as up to 2 LSB.
     - model_agreement row, every corner: 1 LSB at tt, ss and ff with 16 compared codes a channel (CI runs on 8f1c296 and 90114d2). The model half of the bench, run again on the transistor codes of an earlier tt run with the old track-fall instants, read 2 LSB on channel A against 1 LSB at the nominal edges.
   * - R23
     - serious
     - The model was optimistic in three terms. Comparator drift entered at the comparator_drift
       row's 0.3 mV while that row measures 0.45 mV. The gain ratio was a line through codes 0,
       32 and 63, which misses the 0.2 % step at code 31 to 32. The comparator noise left out the
       first stage's reset kT/C and the latch. None of the budget breaches was written down.
     - Drift at 0.45 mV, the largest figure of the comparator_drift row (CI runs on commits
       a9cec50 and 5e79e51), while that row is unmet. The gain ratio of every code is built
       from bit 8's step at each gain bit alone and at each pair of neighbouring bits, because
       neighbouring gain capacitors do not add (design-failure note Gain code built from single
       gain bits). The comparator noise adds the first stage's and the latch's reset kT/C, each
       divided by the first stage's gain, as estimates. The breaches are in the table below.
     - sndr and interleave_spur rows: SNDR 55.3 to 56.4 dB and the interleave spur -64.2 to -63.1 dBc, against -66 dBc as a stretch row, over every corner at 0 and 85 C (model, CI run on 90114d2); the model bench prints each noise term and each gain bit's share.
   * - R24
     - serious
     - Gain-trim steps were not binary, 0.015 to 0.33 % at tt.
     - Each bit's switch is 2^k unit switches, each bit has its own shielded row, and both
       channels' gain codes are chosen together.
     - gain_residual_sweep and gain_residual_inside rows.
   * - R25
     - serious
     - Proposed: every gain capacitor on vcm while tracking, so that the tracking load does not
       depend on the code. With the mismatch made as added C_T, A at code 32 then reads +3.94 ps
       at tt and +3.47 ps at ss, because trim no longer cancels the capacitance difference, and
       the legs opening at falling ½ race the offset trim, parking up to 0.85 mV of offset
       charge on unselected capacitors.
     - Not taken. The gain trim that restores C_T is kept, and R21 tests it as trim leaves it.
     - none
   * - R26
     - minor
     - characterise.run_deck checked the simulated temperature after it had returned, so a deck
       that ignored .temp passed.
     - The check runs before the deck's output is returned.
     - tests/test_characterise.py runs a deck at 0 C and at 85.5 C while 85 C is asked for, and
       both fail; the model and agreement benches run every block deck through it.
   * - R27
     - serious
     - A clean-clone ``.ci/run`` of commit df8492e took 65 minutes and 410 CPU minutes on 8
       cores (255 on a host about 1.6 times faster), so a machine of 2 cores would need 128 to
       205 minutes against CI's 120. converter_gates alone was one run of 37 to 55 minutes.
     - converter_gates and the converter bench at three levels a channel, conversion_time at one
       conversion a channel, reset released at 13.4 ns, the trim bench's first search at five
       slots, its first sample a slot earlier, its arm and compare controls through 300 ohm and
       only the kit buffer's own subcircuit loaded, skew_trimmed on its own short bench. The
       agreement bench's 16 codes a channel cost more than these cuts save.
     - doc/cpu.rst from the closing CI run on commit 64cd09e: 384.8 CPU minutes and 56.6 minutes for the whole run on a host 1.9 times slower than for the run on 8f1c296 (293.1 and 50.7), against 150 and 30, so the budget stays in signoff/pending with its attempts.

Budgets of the plan that the design breaks are listed below, each with the run that measures it.
The rows of the specification that they serve are met unless the last column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 14 30 26

   * - Budget
     - Plan
     - Measured
     - Run
   * - Comparator input noise (.noise estimate with the reset terms)
     - 400 uV rms
     - 496 to 634 uV rms (integration 477 to 610 uV, first-stage reset 103 to 138 uV, latch reset 85 to 107 uV)
     - model bench, every corner at 0 and 85 C
   * - Comparator offset drift between channels, 3 sigma
     - 0.3 mV
     - 0.45 mV at ss, 85 C and 0.31 mV at ff, 0 C
     - comparator_drift row, unmet
   * - SNDR at 9.9 MHz with quantisation, the rows above and the interleave terms
     - 56 dB
     - 55.3 to 56.4 dB (the specification's 54 dB is met)
     - sndr row
   * - Gain residual, half step plus drift
     - 0.053 + 0.05 %
     - up to 0.115 % (ss, 0 C, +1.5 %) (the specification's 0.15 % is met)
     - gain_residual_inside row
   * - CPU time of ``.ci/run``, and its longest run
     - 150 CPU minutes, 20 minutes
     - 384.8 CPU minutes and 56.6 minutes of wall time; longest run 24.3 minutes
     - doc/cpu.rst
