One-level probes in the trim bench
==================================

To take a slot off every probe, the trim bench was changed to probe a transition with one level
at the expected transition, moved to the flip point along the top plate's slope from the same
pass's centre search (commit a213832). The slope came out 0.989 to 0.999 V a volt at tt and ss,
and at tt the residuals agreed with the two-level probes to 0.006 mV and 0.0012 %. At ss, 0 C,
+20 mV and +2 % the gain residual became -0.156 %, outside the 0.15 % limit, against -0.108 %
with two-level probes and the same trim codes (``signoff sim signoff/waitwin.toml trim --corner
tt,ss,ff --samples 0 --at temp=0 --at pre_offset_mv=20 --at pre_gain_pct=2``). Both spans of the
residual pass read about 6 mV wider than before, and at ss, 85 C, -20 mV and -2 % they did the
same.

Cause
-----

The same residual pass was run again with a search for the upper transition as well as the
centre (two-level version, commit c6e09d2). It placed the upper transitions at 397.79 mV (A)
and 397.50 mV (B), and the first slot of each upper search read its top plate about 3.5 mV
below the line through the later slots. That slot is the first sample after the input steps by
0.4 V from the centre phase, and at ss, 0 C and 1.7 V part of that step settles slower than the
slot. A one-level probe is that first slot, so it read the transition 3.4 to 3.6 mV high. The
two-level probe's second level settles fully, and its line read both transitions 0.6 mV high,
so the span error was common to both channels and the gain residual came within 0.005 % of the
searched -0.113 %.

Fix
---

The probes are back to two levels (the centre probes were linear to within about 20 uV, but a
one-level centre probe alone saves too little to keep two kinds). The trim rows are measured as
before.
