Comparator offset drift between 27 C and the corners
====================================================

The comparator_drift bench bisects the offsets of two comparators, each with its own mismatch
draw and its inputs on C_T, first at the corner and then at 27 C and 1.8 V in the same ngspice
session. On the schematic with 30 samples (`signoff sim signoff/waitwin.toml comparator_drift
--corner ff --samples 30`, commit fdbc842) the first comparator (8 um x 0.15 input pair, 6 um
tail, 3 um latch devices) drifted by 1.57 mV at 3 sigma (0.52 mV rms) at ff, 1.9 V, 85 C,
against 0.3 mV. The same runs gave 0.21 mV at ss, 1.7 V, 0 C, and 0.018 mV at tt, where the two
conditions are the same and only the 10 uV steps of the bisection remain. At ff with one
condition moved at a time, 85 C at 1.8 V gave 1.64 mV and 1.9 V at 27 C gave 0.62 mV, so
temperature drives the drift.

Cause
-----

The kit's mismatch model moves only the threshold of each device. A scratch deck at ff without
mismatch shifted one device's threshold by 10 mV and bisected the offset at both conditions.

.. list-table::
   :header-rows: 1

   * - Device shifted by 10 mV
     - Offset at 27 C, 1.8 V
     - Offset at 85 C, 1.9 V
   * - xinput_p
     - 9.39 mV
     - 9.89 mV
   * - xlatch_np
     - 1.43 mV
     - 1.43 mV
   * - xlatch_pp
     - 0.11 mV
     - 0.20 mV
   * - xreset_fp
     - 0.01 mV
     - 0.05 mV
   * - xreset_lp, xbuffer_p_n
     - below 0.02 mV
     - below 0.02 mV

With the kit's threshold sigma for each size these shares add up to the 0.52 mV rms measured,
and the input pair alone gives 0.45 mV rms. Its share below 1 lies in the device model, not in
the circuit. A DC scratch deck at ff compared the drain current change of one nfet_01v8
(w = 8 um, gate 0.9 V) for a 1 mV threshold shift with that for a 1 mV gate shift.

.. list-table::
   :header-rows: 1

   * - Length
     - Saturation (vds 0.35 V), 27 C
     - Saturation, 85 C
     - Triode (vds 0.05 V), 27 C
     - Triode, 85 C
   * - 0.15 um
     - 0.940
     - 0.974
     - 0.919
     - 0.990
   * - 0.5 um
     - 0.976
     - 0.979
     - 0.998
     - 0.998
   * - 1 um
     - 0.981
     - 0.991
     - 1.013
     - 1.038

At 0.5 um the ratio holds within 0.3 % from 27 to 85 C in both regions, so the input pair is
lengthened to 0.5 um. Its drift then falls below 10 uV rms at every corner, and the latch
devices set the figure. Their share of the offset is the inverse of the first stage's gain,
which is about the input pair's gm/id times the drop of the first-stage nodes at which the
latch nmos turn on. Both fall with temperature, and the drop also falls with the supply, so
the latch nmos share rises by about 20 % at ss, 1.7 V, 85 C and falls by about 12 % at ff,
1.9 V, 0 C. The latch pmos at 0.15 um add a share that doubles from 27 to 85 C at ff, which
points to its leakage.

Attempts
--------

The drift of each attempt was first estimated with the scratch deck above (one device of each
symmetric pair shifted by 10 mV, no mismatch, schematic), as twice the change of its share
times the kit's threshold sigma, summed in quadrature over the pairs. Decision time is for
0.39 mV after an opposite decision at ss, 1.7 V, 0 C, with each input on C_T through the
bench's metal, and power is the comparator's own supply at tt, 120 MHz, with the decision
flipping at almost every strobe (scratch deck, schematic).

.. list-table::
   :header-rows: 1

   * - Change (each from the row above unless noted)
     - Estimated drift, rms
     - Power
     - Decision
   * - input pair 8 um x 0.5
     - 326 uV at ff, 85 C (latch nmos and pmos 230 uV each), 127 uV at ss, 0 C
     - 28.6 uW
     - 0.53 ns at tt
   * - latch nmos 3 um x 0.5, latch pmos 6 um x 0.5, reset pmos at 0.5 um
     - 31 and 49 uV at ff, 85 C and ss, 0 C, but 260 uV at ss, 85 C and 156 uV at ff, 0 C
     - not measured
     - not measured
   * - the above with input 16 um x 0.5, latch nmos 6 um x 0.5, tail 2 um x 0.5
     - latch nmos 35 and 30 uV at ss, 85 C and ff, 0 C
     - 57.7 uW
     - 2.80 ns
   * - from the first row, tail 2 um x 0.5
     - latch nmos 163 uV at ss, 85 C and at ff, 0 C
     - 28.4 uW
     - 1.20 ns
   * - latch nmos 3 um x 0.25, latch reset pmos 1 um
     - latch nmos 133 and 106 uV, but latch pmos 256 uV at ff, 85 C
     - 28.8 uW
     - 1.23 ns
   * - latch pmos 2 um x 0.3
     - latch nmos 149 and 96 uV, latch pmos 81 uV at ff, 85 C
     - 29.1 uW
     - 1.35 ns
   * - set-reset latch devices halved (present design)
     - as above
     - 27.2 uW
     - 1.38 ns
   * - latch nmos 3 um x 0.3 or 3.5 um x 0.25
     - latch nmos 130 to 140 uV at ss, 85 C
     - 27.9 to 28.2 uW
     - 1.45 to 1.49 ns
   * - latch nmos 4 um x 0.3
     - latch nmos 108 and 81 uV
     - 29.9 uW
     - 1.68 ns
   * - latch nmos 6 um x 0.5, from the latch pmos row
     - latch nmos 67 and 56 uV
     - 39.9 uW
     - 2.48 ns
   * - input pair 12 um x 0.5, tail 2 or 1.5 um, from the latch pmos row
     - latch nmos 111 to 127 uV at ss, 85 C
     - 33.4 to 33.6 uW
     - 1.30 to 1.47 ns
   * - first-stage reset removed
     - latch nmos 106 uV
     - 24.4 uW
     - fails, see Comparator memory without the first-stage reset

Two attempts were also run with 30 samples on the schematic (`signoff sim -j 2
signoff/waitwin.toml comparator_drift --corner ff --samples 30`, at 0 and 85 C by the row's own
temperatures). The one with the 0.15 um latch pmos gave 0.32 mV at 0 C and 0.80 mV at 85 C,
which the leakage of those pmos explains. The present design (commit 94ee8e7) gave the
figures below at every corner, in 433 CPU seconds for the three corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma at 0 C
     - Sigma at 85 C
     - Row figure (mean plus or minus 3 sigma)
   * - tt, 1.8 V
     - 0.040 mV
     - 0.076 mV
     - 0.249 mV at 85 C, met
   * - ss, 1.7 V
     - 0.019 mV
     - 0.139 mV
     - 0.450 mV at 85 C, unmet
   * - ff, 1.9 V
     - 0.097 mV
     - 0.080 mV
     - 0.309 mV at 0 C, unmet

Status
------

The present design keeps every other budget of the comparator. With the same scratch decks it
decides 0.39 mV in 1.38 and 1.39 ns at ss, 1.7 V, 0 and 85 C, decides -2.5 mV as 0 after a 1,
draws 27.2 uW at tt (0.23 pJ a decision), and adds 9 fF to each top plate while reset and 32 fF
after a decision, against 6 and 12 fF before. Its kickback on C_T is 49 uV differential and
141 uV common mode, against 54 and 158 uV. The input noise estimate from .noise at the pair's
operating point, over a bandwidth of one over twice the time from strobe to regeneration, is
348 uV rms at tt, as before (346 uV), and about 425 uV at ff, 85 C for both designs.

The remaining drift comes from the latch nmos. Meeting 0.3 mV at ss, 85 C needs about three
times their present area, which the table shows costs more power than the 30 uW a comparator
and more decision time than 1.5 ns. The next step is a dynamic preamplifier ahead of the latch
whose gain holds over temperature and supply, and the row stands in signoff/pending until then.

A preamplifier whose integration ends when its tail capacitor charges is the likely candidate.
A scratch deck of such a stage alone (8 um x 0.5 pair, 200 fF tail capacitor reset to vss,
30 fF on each output, ideal strobe, schematic) gave a gain of 5.4 at ss, 1.8 V, 27 C, 0.8 ns
after the strobe. It moved by -4.8 % at 85 C and +1.4 % at 0 C, both at 1.7 V, and at ff by
-3.5 % and +2.4 % at 1.9 V, against +20 % and -12 % for the latch nmos share above. Its outputs
fall by about 0.6 V before the strobe ends, which costs about 8 uW at 120 MHz with 30 fF on
each, so the latch after it must be smaller than the present one. The decision time of both
stages together is not known yet.
