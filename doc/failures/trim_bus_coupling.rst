Coupling between the trim capacitors' bottom plates
===================================================

The skew_trimmed row runs the skew bench without mismatch with channel A at other gain codes.
On the extracted array at tt (``signoff sim signoff/waitwin.toml skew --corner tt --samples 0
--at gain_code_a=...``) channel A's delay did not follow its selected capacitance. On the
schematic array (the same runs with ``--schematic``) it does.

.. list-table:: Channel A's delay at tt, B at code 32
   :header-rows: 1

   * - Gain code of A
     - Extracted array
     - Schematic array
   * - 0
     - -19.9 ps
     - 4.7 ps
   * - 1
     - -22.0 ps
     -
   * - 16
     - -29.8 ps
     - 0.9 ps
   * - 32
     - -25.8 ps
     - -2.8 ps
   * - 63
     - -27.3 ps
     -

On the schematic every selected unit adds 5.45 fF to C_T and so 0.235 ps to the tracking lag,
which is the expected (Ron + 25 ohm) C_T term. On the extracted array bit 0 alone moved the
instant by 2.1 ps and bit 4 by 9.9 ps, more than bit 5 (5.9 ps). The same runs at reltol = 1e-4
and 2e-5 gave the same shifts within 0.1 ps, so they are not numerical.

The cause is in the drawn array. ``signoff extract signoff/cdac_array.toml`` shows large
capacitance between the bottom plates of different trim bits: 27.4 fF between gain bits 3 and 4,
17.9 fF between gain bits 0 and 1 (bit 0 itself is 5.45 fF), 14.8 fF between gain bits 4 and 5,
14.5 fF between gain bit 5 and offset bit 0, and 2.6 fF from bit 8's bottom plate to gain bit 4.
An unselected gain capacitor's bottom plate is tied to its top plate and a selected one sits at
vcm, so each such capacitance joins or leaves C_T as the code changes. The gain-trim step is then
not binary, and an offset-trim step couples into the top plate through an unselected gain bit.
The trim buses run side by side on met2 at 0.3 um spacing over the array's height, and in the
mixed trim rows up to five met1 tracks of different bits run 0.14 um apart.

Widening the trim buses' spacing to 3 um cut the bus terms (gain bits 4 and 5 to 5.0 fF, gain
bit 5 and offset bit 0 to 4.6 fF) but left 22 fF between gain bits 3 and 4 and 11 fF between
gain bits 0 and 1 from the tracks, and made the array 40 % wider, so it was not kept.

A shielded trim routing was then drawn and measured. Every trim
track lies between two met1 vss shields in a band outside its row, with the bits of a row placed
in blocks so that no stub crosses another bit's track. A met3 vss fence runs between rows of
different groups, a vss line runs between every two trim buses, and the binary buses pass over
the lower trim tracks on met3 above a met2 vss plane. The array grew from 166.8 x 165.9 um to
173.3 x 175.9 um (10 % more area). On the extracted shielded array the couplings above
fell as listed below, and no pair of trim bits couples by more than 0.30 fF.

.. list-table:: Bottom-plate coupling of the p side, fF (extracted)
   :header-rows: 1

   * - Pair
     - Before
     - After
   * - gain bits 3 and 4
     - 27.4
     - 0.28
   * - gain bits 0 and 1
     - 17.9
     - 0.13
   * - gain bits 4 and 5
     - 14.8
     - 0.30
   * - gain bit 5 and offset bit 0
     - 14.5
     - 0.06
   * - bit 8 and gain bit 4
     - 2.6
     - 0.09
   * - dummy_p and offset bit 5
     - 7.0
     - 0.11

The couplings were gone, but the skew bench on the shielded array followed the selected
capacitance even less. The shields raised each gain bit's load to vss, and that load moves the
sampling instant when the bit is unselected. The note "Load of the unselected gain-trim plates"
has the figures. The shielded routing was not kept, because it moved channel A's instant by
50 ps over the gain codes against about 15 ps for the routing as drawn, and skew_trimmed stands
in signoff/pending.

The top leg of gain_trim_switch was then widened. It had been left at the 0.42 um minimum because
an unselected capacitor carries no charge of its own, but it carries the charge of the plate's
wiring load, and its R C^2 / C_T moves the instant. It is now as wide as the vcm leg and never
under 2 um (nmos) and 4 um (pmos). On the array as drawn the skew bench at tt without mismatch
(``signoff sim signoff/waitwin.toml skew --corner tt --samples 0 --at gain_code_a=...``) then
gave the figures below. The moves that remain follow the trim coupling above, which changes C_T
with the states of neighbouring bits.

.. list-table:: Skew at tt with B at code 32, extracted array
   :header-rows: 1

   * - Gain code of A
     - Top leg at 0.42 um
     - Top leg widened
   * - 13
     - 8.9 ps
     - 1.1 ps
   * - 31
     - 2.1 ps
     - -2.3 ps
   * - 51
     - 7.5 ps
     - 3.7 ps
