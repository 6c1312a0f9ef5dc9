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

The converter deck keeps the pair near zero for the bits and has a level near each end, four a
channel, so the fit has two spare points that see the bow (0.149 LSB at tt). converter_gates,
which runs at tt alone, has three levels a channel at both ends and the middle, placed so that
every bit takes both values at tt.
