Design review
=============

The architecture was reviewed before design work began. Each finding below gives the failing
case found in the plan, its severity, the fix taken, and the test or run that covers it. The
figures named in the last column come from the sign-off run recorded in the README, on the
schematic, unless a row says otherwise.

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
     - converter_gates at 8 levels a channel with minutes = 45, trim bisection one sample and one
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
       (five samples at tt). The comparator_drift row is not built yet and stands in
       signoff/pending.
   * - R10
     - serious
     - A model with identical channels shows no interleave spur.
     - The model takes the worst sign of the pre-trim mismatch, the trim procedure and drift from
       block simulations.
     - The model is not built yet. The sndr row stands in signoff/pending.
   * - R11
     - serious
     - Nothing ran the trim procedure against the circuit, so a sign slip passed every row.
     - The trim bench chooses codes with the procedure's own choose_codes. The agreement bench
       runs with trim codes near the ends of their ranges.
     - offset_residual and gain_residual rows; the agreement bench (its row waits for the model).
   * - R12
     - minor
     - DAC controls set on one edge and cleared on the other, from two flops.
     - One-hot registered pair (raise, lower) a bit, set and cleared on falling edges only.
     - converter rows. The logic's self-checking bench is not built yet.
   * - R13
     - minor
     - The voltage rule counted the switch's gate-to-bulk voltage.
     - Rule restated for gate, source and drain.
     - device_stress row, not built yet, in signoff/pending.
   * - R14
     - minor
     - A drawn array judged only in a configuration of kind models runs no DRC or LVS.
     - The array gets its own configuration of kind analog once drawn.
     - The array is not drawn yet; layout_cdac_array stands in signoff/pending.
