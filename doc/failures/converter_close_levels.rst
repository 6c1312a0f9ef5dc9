Converter fit with two levels close together
============================================

The first shortened converter deck had three levels a channel: one near full scale and two near
zero whose codes (509 and 514) add up to 1023, so that every bit takes both values whatever the
far code is. At tt it gave max_error_lsb = 0.029 (``signoff sim signoff/waitwin.toml converter
--corner tt``, logic in Icarus, extracted array), against 0.54 LSB for the eight spread levels
before. A line fitted through three points of which two lie 5 LSB apart passes through the far
point, so any bow of the transfer between the middle and the end goes into the fitted gain and
the figure shows only the step between the two close codes.

Fix
---

A four-level deck with the pair near zero and a level near each end gave 0.149, 0.149 and
0.151 LSB at tt, ss and ff, with every bit taking both values. Its fitted lines then placed three
levels a channel at both ends and the middle so that every bit takes both values at each corner
without the pair, and both converter decks now use those three levels. The codes at each corner
and the lines they come from are held in tests/test_measure.py, so a change of the levels that
stills a bit on those lines fails there before any simulation.

When the gain trim was redrawn with unit switches, C_T grew by about 1 % and channel A's far codes
moved from 912 and 99 to 916 and 94 at tt, where bits 4 and 2 no longer changed and the
measurement refused the run (clean-clone CI run on commit cb26d4a). Channel A's low level moved
from -417.1 to -413.2 LSB, chosen on the lines fitted to that run so that every line value lies at
least 0.29 of a code from a rounding edge, and the codes became 916, 509 and 98 at tt, 915, 509
and 100 at ss and 918, 509 and 97 at ff (commit 90114d2).
