Gain-trim steps on the drawn array
==================================

The first trim run on the drawn array that reached its second pass, with searches for both
transitions and the shunt option (``signoff sim`` of the trim bench at tt, 0 C, +20 mV, +2 %, on
commit 0f49aa3 with the merged array), stopped in the procedure's own check: channel A's gain
moved by 0.0642 % a code over -17 codes, against a window of 0.0675 to 0.15 % and a plan of
0.105 %. After the gain rows were redrawn (below), the bench with probe passes stopped the same
way at -2 % with 0.0418 % a code, and at +2 % ended with a gain residual of 0.72 %. The second
pass had moved channel A from code 15 to code 12, and that raised its gain instead of lowering
it. This was no error of the probes: the same bench with searches for both transitions gave a
gain mismatch of 0.291 % at code 15 and 0.747 % at code 12.

Cause
-----

Two loads joined C_T whenever a gain bit was unselected, and neither scaled with the bit.

The first is the wiring. Each gain bit was split between a row above the array and a row below
it, for a common centroid, so its bottom plate ran about 150 um along the array's side. An AC run
of the extracted array alone (one gain plate on ground, the others tied to the top plate, every
other port on ground, tt) gave these steps in C_T.

.. list-table:: Step in C_T when one gain bit is selected, fF (extracted array alone, tt)
   :header-rows: 1

   * - Bit
     - Drawn capacitor
     - Split rows
     - Gain rows together
   * - 0
     - 5.45
     - 13.1
     - 5.1
   * - 1
     - 10.9
     - 48.7
     - 14.9
   * - 2
     - 21.8
     - 67.9
     - 27.5
   * - 3
     - 43.6
     - 92.9
     - 45.5
   * - 4
     - 87.2
     - 119.6
     - 88.6
   * - 5
     - 174.4
     - 165.9
     - 165.0

The second is the top leg of gain_trim_switch. It was an lvt transmission gate of 2 um (nmos) and
4 um (pmos, 0.35 um long) on bits 0 to 2 and as wide as the vcm leg above. While a bit is
unselected its channel and both junctions hang on the top plate, about 15 to 20 fF on the small
bits and about 80 fF on bit 5, and they leave C_T when the bit is selected. On bits 0 and 1 this
load exceeded the capacitor, so selecting them lowered C_T.

Fix
---

The gain capacitors now sit together in four rows below the offset rows, next to the ports, with
the small bits placed in order from the buses, so no gain bus runs along the array. The trim
procedure measures the gain steps, so they need no common centroid, and the binary and offset
bits keep theirs. The top leg is one lvt nmos of 0.42 um on bits 0 to 3, 0.8 um on bit 4 and
1.6 um on bit 5. It only holds the plate's dc level, because an unselected plate follows its top
plate through its own capacitor, and above about 1.2 V on the top plate it opens and the plate
floats on that capacitor. The array's configuration passes DRC, LVS and extraction with the new
rows, with a bit-weight error of 0.056 LSB.

With both changes the trim bench's passes with searches for both transitions (tt, 27 C, channel
B at code 32, no added mismatch) gave channel A's gain against B as below, about 0.087 % a code
with a step of 0.2 % between codes 31 and 32. The skew bench at tt without mismatch then gave
-4.2, -0.8 and 4.7 ps at A's codes 13, 31 and 51, which follows the selected capacitance at
0.24 ps a code, as the schematic array does.

.. list-table:: Channel A's gain against B at tt (extracted array, trim bench passes)
   :header-rows: 1

   * - Code of A
     - Gain mismatch
   * - 0
     - -2.746 %
   * - 12
     - -1.691 %
   * - 16
     - -1.277 %
   * - 31
     - -0.205 %

A sweep of the trim bench over its 24 runs then met at ss and ff but left the gain residual at
0.176 to 0.194 % at tt with +2 % (``signoff sim signoff/waitwin.toml trim``, commit aede899).
The procedure had moved channel A from code 15 to 13, which lowered the gain by 0.057 % where two
steps were due. Bits 0 and 1 had lost most of their step to their coupling with the tracks of
neighbouring gain bits (2.7 fF between bits 0 and 1 and 3.1 fF between bits 1 and 2), which
joins C_T whenever the two bits differ. Those tracks ran side by side through the field of
binary and offset buses, which lay between the array and the gain buses. Giving the smallest
bits the tracks furthest from the dummy ring changed nothing at tt. Placing the gain buses next
to the array, so that only the gain rows' own tracks reach them, cut those couplings to 1.4 and
1.9 fF, and the same runs at tt then gave 0.032 to 0.050 % with +2 % and 0.010 to 0.031 % with
-2 % (commit d54e88c).

In the closing CI run (commit a9cec50) the gain residual lay within -0.111 to 0.101 % over the
24 runs of gain_residual and within 0.036 to 0.125 % over the five mismatch samples of
trim_mismatch_gain.
