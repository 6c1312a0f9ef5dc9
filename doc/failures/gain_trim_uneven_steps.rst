Uneven gain-trim steps
======================

The gain residual met 0.15 % at the ends of the pre-trim range (-2 and +2 %), which were the only
points the trim bench ran, and missed it inside. The trim bench at +1.53 % left -0.18 % at tt
and at +1.33 % left -0.35 % at ff. The gain_sweep bench runs the trim procedure on both
channels' top-plate capacitance at every gain code for pre-trim mismatch from -2 to +2 % in
0.05 % steps. On the design as it stood it left -0.331 % at tt, -0.251 % at ss and -0.428 % at
ff at 0 C and 1.7 V (``signoff sim signoff/waitwin.toml gain_sweep``, commit 4194827), with 10
of the 81 cases over the limit at tt.

Cause
-----

A single code's step at 27 C and 1.8 V ran from 0.015 to 0.327 % of C(32) at tt, against a mean
of 0.085 %, with the largest steps at codes 15 to 16, 31 to 32 and 47 to 48. A least-squares fit
of C(g) to a weight for each gain bit and a term for each pair of bits that differ fits the 64
codes to 0.7 aF, so the array is linear and the steps follow from two loads.

The first is the load that an unselected bit hangs on C_T and that does not scale with the bit.
Taking the kit MIM's own capacitance from each bit's weight leaves that load (fF, tt).

.. list-table:: Load of an unselected gain bit on C_T, fF (fit of the gain_sweep capacitances)
   :header-rows: 1

   * - Bit
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
   * - Legs of one fixed size, shared tracks
     - 2.79
     - 2.24
     - 3.90
     - 10.31
     - 9.47
     - 21.04
   * - Unit legs, one bit a row
     - 2.52
     - 4.15
     - 7.61
     - 14.52
     - 28.49
     - 56.79

The load is the same at ss and ff to within 5 %, while the kit's MIM moves by about 22 % between
the corners, so a load that does not scale with the bit shifts the bit weights differently at
each corner, and no choice of capacitor sizes could make the steps binary at all three. The
small bits had legs at the kit's minimum, heavier for their size than those of bits 4 and 5, and
bit 3's track ran under the dummy ring and past the smaller bits' columns (6.6 fF of wiring).

The second is coupling between the bits' own wiring, which joins C_T when one bit of a pair is
selected and the other not. Tracks of bits 0 to 3 ran side by side in one row, and the gain
buses ran side by side down to the ports, giving 1.45, 1.88, 2.95, 1.39 and 3.03 fF between
neighbouring bits. Bit 0 weighed 2.65 fF with bit 1 clear and 1.57 fF less with bit 1 set.

The procedure then made the uneven steps count. It held B at code 32 unless A could not reach,
and moved A along one line fitted through the two records. A move of A across code 15 to 16
could land 0.2 % away, and with B at 32 no code of A came within 0.15 % of some mismatches.

Fix
---

Three changes were made in this order, each run with gain_sweep at the three corners at 0 C and
1.7 V.

Every gain bit's switch is 2^k copies of bit 0's unit switch, so its load scales with the bit.
On its own this left the ss steps at 0.031 to 0.260 % and 10 cases over the limit, because the
wiring's share still did not scale (bit 0 at 2.55 fF a unit against 4.09 fF for bit 5 at tt).

The gain trim was redrawn with one bit a row from the column next to the ring, each track under
its own units only and ending in the bit's port beside the ring, and a met1 and met2 shield on
vss under each track (doc/cdac_array.rst). The couplings fell to 0.10, 0.16, 0.28, 0.52 and
1.00 fF, what remains being plate to plate between neighbouring rows. The load of an unselected
bit is now 1.75 fF a unit plus about 0.6 fF a bit (second row of the table). The ss steps fell
to 0.060 to 0.131 % and no case was over the limit, but at tt and ff the old procedure refused
its own second record, whose step of 0.056 to 0.067 % lay below its window.

The procedure now chooses both channels' gain codes together: the pair that moves neither
channel further than it must, then the fewest codes in all. The second record gives one step for
both channels from how far A's gain over B's moved, and the nominal step is 0.066 %. The same
choice applied to the capacitances of the design as it stood (a script on the gain_sweep
tables, not a bench) still left 0.34 % at tt and 0.37 % at ff, so the procedure alone does not
mend it.

With these three, gain_sweep at every corner at 0 and 85 C and 1.7 and 1.9 V left -0.062 to
0.089 % over the 81 cases, none over the limit, with single-code steps of 0.038 to 0.126 % and
the largest at code 15 to 16 (commit c13f49f). The 0.62 fF that every bit carries whatever its
size, from its track lead and port (a fit of those capacitances), left bit 0 at 0.77 of a unit. Bits 0 to 3 are therefore drawn with units of 1.61, 1.55, 1.52 and 1.51 um, which
take that load up at tt and leave about 0.2 fF of it at ss and ff.

gain_sweep then leaves -0.064 to 0.044 % over the 81 cases at every corner, temperature and
supply end (commit 62a6c0c). A single code's step at 27 C and 1.8 V runs from 0.040 to 0.080 %
at tt (mean 0.066 %), 0.046 to 0.082 % at ss and 0.034 to 0.081 % at ff, the smallest at code
47 to 48, where the 1 fF between the rows of bits 4 and 5 counts against the step. skew_trimmed
at the codes that the procedure now chooses reads -2.83 to 2.49 ps at ss, inside 3 ps, where it
read 4.41 ps before.

The trim bench at +20 mV and -1.5, +1.3 and +1.5 % at 0 C then left -0.022 to 0.004 % at tt,
-0.115 to 0.041 % at ss and 0.004 to 0.048 % at ff. At ss with positive mismatch the residual
pass at 1.7 V reads about 0.1 % below the second pass at 27 C and 1.8 V with the same codes, at
0 C and at 85 C alike, where the capacitances move by 0.05 % at most. The cause is not isolated,
as at ff, 0 C in the design-failure note Gain residual at ff, 0 C.

The larger unit legs cost the gain step about a fifth of its size, so one channel reaches about
±1.8 % at ff and the procedure needs both channels for ±2 %.
