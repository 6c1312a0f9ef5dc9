A shorter residual search in the trim bench
===========================================

To take two slots off the residual pass, its centre bracket was narrowed by cutting the allowance
for drift from 27 C to the run's temperature (DRIFT_WIDTH in benches/trim.py) from 2 mV to
0.5 mV. With the trim codes of the second pass, each channel's centre at 0 C lay 0.04 mV from its
expected place at tt and at most 0.14 mV at ss, so the narrower bracket held, and the search took
five slots instead of seven.

At ss, 0 C, +20 mV and +2 % the trim codes stayed the same, but the residual pass read both spans
lower and the gain residual moved by 0.032 % (benches/trim.py run outside sign-off on the deck of
``signoff sim signoff/waitwin.toml trim --corner ss --samples 0 --at temp=0 --at pre_offset_mv=20
--at pre_gain_pct=2``, both decks with the first sample on the fourth rising edge):

.. list-table:: Residual pass at ss, 0 C
   :header-rows: 1

   * - Drift allowance
     - span_a_mv
     - span_b_mv
     - gain_residual_pct
   * - 2 mV, seven search slots
     - 797.18
     - 796.33
     - -0.107
   * - 0.5 mV, five search slots
     - 796.34
     - 795.74
     - -0.075

Cause
-----

Only the length of the centre search before the upper probe differed. The probe's first level
follows the 0.4 V step from the centre phase, and at ss part of that step settles slower than a
slot (design-failure note One-level probes in the trim bench). How far it has settled depends on
how long the input stayed near the centre before, and the two channels at their different gain
codes follow it by different amounts. The residual search's length already varies by a slot with
the size of the last code change, so the gain residual at ss carries part of this as an
uncertainty.

Fix
---

The residual pass keeps its drift allowance of 2 mV and its six or seven search slots. A change
to the number of slots ahead of a probe must be checked at ss, where the probe's reading follows
it.
