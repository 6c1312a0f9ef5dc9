Comparator offset drift at ff, 85 C
===================================

The comparator_drift bench bisects the offsets of two comparators, each with its own mismatch
draw and its inputs on C_T, first at the corner and then at 27 C and 1.8 V in the same ngspice
session. On the schematic with 30 samples (`signoff sim signoff/waitwin.toml comparator_drift
--corner ff --samples 30`, commit fdbc842) the drift of the offset difference reached 1.57 mV at 3 sigma
(0.52 mV rms) at ff, 1.9 V, 85 C, against 0.3 mV. The same runs gave 0.21 mV at ss, 1.7 V, 0 C,
and 0.018 mV at tt, where the two conditions are the same and only the 10 uV steps of the
bisection remain. At ff with one condition moved at a time, 85 C at 1.8 V gave 1.64 mV and
1.9 V at 27 C gave 0.62 mV, so temperature drives the drift.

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

With the kit's threshold sigma for each size (4.5 mV for an 8 um input device, 8.7 mV for a
3 um latch pmos, 15 mV for a 1 um reset pmos) these give about 0.45 mV rms of drift between two
comparators from the input pair, 0.17 mV from the latch pmos and 0.11 mV from the first-stage
reset pmos, which add up to the 0.52 mV measured. The input pair dominates because the share of
its own threshold mismatch that reaches the input rises from 0.94 at 27 C to 0.99 at 85 C. The
latch nmos, whose share is the largest after the input pair, does not drift at this corner.

Sizing the latch, as the plan proposes, cannot meet the row, because the input pair alone gives
about 1.35 mV at 3 sigma. Meeting 0.3 mV needs the input pair's threshold sigma cut about
sixfold (some 30 times its gate area, about 0.3 pF more on each top plate) and the latch and
reset pmos enlarged as well, or a preamplifier whose input devices hold their share of the
threshold mismatch over temperature. Both change the comparator's input capacitance and
decision time, so the comparator is unchanged and the row stands in signoff/pending until the
change has been reviewed.
