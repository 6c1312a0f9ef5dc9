Gain residual at ff, 0 C
========================

The trim bench at ff, 1.9 V, 0 C with -20 mV and -2 % of pre-trim mismatch left a gain residual of
-0.200 % between the channels, against 0.15 % (``signoff sim signoff/waitwin.toml trim --corner
ff --samples 0``, commit 76b3adc, schematic). The offset residual was 0.894 mV. Trim at 27 C and
1.8 V measured -2.111 % before trim and -0.146 % after the first pass, with A's gain code at 53.
The second pass moved A to 55 and B stayed at 32, which at the nominal 0.105 % a code would leave
about +0.06 % at 27 C. The residual pass saw both spans near 795 mV (A 796.43 mV, B 794.84 mV).

The other measured points, from the same command at commits 87ab2a9 (tt, ss) and 76b3adc (ff),
are well inside the limit.

.. list-table::
   :header-rows: 1

   * - Corner, temperature, pre-trim mismatch
     - Gain residual
     - Offset residual
   * - tt, 0 C, +20 mV, +2 %
     - 0.071 %
     - -0.433 mV
   * - ss, 85 C, +20 mV, +2 %
     - -0.029 %
     - -0.079 mV
   * - ss, 85 C, -20 mV, -2 %
     - -0.022 %
     - -0.219 mV
   * - ff, 85 C, +20 mV, +2 %
     - -0.039 %
     - 0.911 mV

The cause is not isolated. With -2 % channel A carries no added MIM and 23 more gain units
selected than B, so a top-plate parasitic that moves with temperature and supply (junctions of
the bootstrap and gain-trim switches, the comparator's input capacitance) weighs differently in
the two channels. The span is found from the centre and upper transitions, so a shift of the
upper transition alone enters the figure in full.

The measurement itself repeats less well than its 20 uV resolution. In mismatch sample 5 at tt,
0 C, +20 mV, +2 % channel B's upper transition moved by more than 0.3 mV (about 0.08 % of the
span) between the first and second pass with the same codes and conditions, and that sample left
0.161 % after 0.044 % at 27 C. At tt the first pass also gave 1.949 % and 1.884 % of pre-trim
gain error with a centre search of 9 and of 8 steps. The gain_residual and trim_mismatch_gain
rows stand in signoff/pending.

The same ff point with its residual pass at 27 C and 1.8 V (the trim conditions, same codes,
benches/trim.py run on signoff's ff deck at commit b7bf1c5) gave -0.337 % and 0.015 mV, where
about +0.06 % was expected from the second pass. The error is therefore already present at the
trim conditions and is not drift. The span measurement of the bench is the prime suspect
(comparator memory with no conditioning strobe, or tracking after the 0.4 V step into the upper
search), and it must be fixed before these rows can be judged.
