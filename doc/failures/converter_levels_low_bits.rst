Converter levels that left bit 1 still
=======================================

The rehearsal of the sign-off run on commit ea4c756 (``signoff run signoff/waitwin.toml``) gave no
figure for conversion_corners at ff: the converter bench's measurement refused the run because
channel A's bit 1 never took both values over its eight codes. Those codes were 285, 844, 492,
957, 76, 437, 576 and 725, all with bit 1 low, at a fitted gain of 0.993 and an offset of
-0.03 LSB.

Cause
-----

The deck's comment held that every bit of both channels took both values at least twice for any
offset within 6 LSB and gain within 4 %. That cannot hold for bits 0 and 1 with eight codes: a
shift of a fraction of an LSB, here from the smaller C_T of the new gain-trim switch, moves a
code across a bit-1 boundary. The level at -20.0 LSB sat at code 492 on every corner, next to the
boundary with 491 and 494.

Fix
---

Channel A's third level is now -17.25 LSB, which the fitted lines of the rehearsal place at
codes 494.3 to 494.5 at the three corners, mid-way in the two codes that have bit 1 high. The
converter bench then gave 0.52 to 0.59 LSB at the three corners (``signoff sim
signoff/waitwin.toml converter``, commit 69166f7), and every bit of both channels took both
values. The comments of both converter decks now say only what was checked. The measurement's
own check is unchanged, so a later shift of gain or offset that stills a low bit again shows as a
refused run, not as a pass.
