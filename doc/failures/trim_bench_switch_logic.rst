Trim bench switches without their own logic
===========================================

To shorten a trim run, the bench once drove the legs of every DAC and trim switch from behavioural
sources that followed the switch's controls, in place of the switch's own inverters and nor
(commit c6e09d2). The deck lost 496 of its 894 kit transistors and a run at tt fell from about
219 to 76 CPU seconds, with residuals within a search step of the full deck.

Cause
-----

The specification allows no ideal source to stand in an analog block of the IP, and the trim
rows are figures on transistors. The behavioural gate drives replaced part of dac_switch and of
every gain and offset trim switch, so the deck no longer held those blocks as designed, however
closely their static levels matched.

Fix
---

The reduction was removed, and every switch in the trim bench keeps its own legs and logic. The
bench keeps its other savings (one slot less in the first pass, the arm and compare-enable
controls through 300 ohm), so its CPU time is set by the 894 transistors of the two channels.
