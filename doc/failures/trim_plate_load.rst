Load of the unselected gain-trim plates
=======================================

After the trim routing was shielded (see "Coupling between the trim capacitors' bottom plates"),
the skew bench without mismatch was run on the extracted shielded array at tt
(``signoff sim signoff/waitwin.toml skew --corner tt --samples 0 --at
gain_code_a=0,16,31,32,63 -j 2``, 189 s of CPU for the five runs). Channel B stays at code 32.

.. list-table:: Channel A's delay at tt (extracted)
   :header-rows: 1

   * - Gain code of A
     - delay_a_ps
     - skew_ps
   * - 0
     - -77.9
     - 8.35
   * - 16
     - -68.7
     - -0.87
   * - 31
     - -35.6
     - -33.9
   * - 32
     - -70.4
     - 0.80
   * - 63
     - -27.8
     - -41.8

From code 0 to 63 the schematic moves the instant by about -14.8 ps (0.235 ps a selected unit).
The extracted array moves it by +50 ps, and codes 31 and 32 lie 35 ps apart.

The cause is the load of each unselected gain bit. Its top leg ties its bottom plate to the top
plate, so the bit's capacitance to every net except top_p hangs on the top plate through that
leg. A least-squares fit over the codes gives the delay as a constant, less a term in the
selected capacitance, less a term in P, the capacitance from the unselected gain plates to every
net other than top_p and the other unselected gain plates (p side, from the extracted netlist).
The P term is nearly the same for the earlier routing and the shielded one, and it dominates.

.. list-table:: Fit of delay_a_ps at tt (extracted)
   :header-rows: 1

   * - Routing
     - Codes fitted
     - Per fF selected
     - Per fF of P
   * - earlier (commit a7bad42)
     - 0, 1, 16, 32, 63
     - -0.057 ps
     - -0.150 ps
   * - shielded
     - 0, 16, 31, 32, 63
     - -0.029 ps
     - -0.146 ps

The earlier routing coupled the gain bits mostly to each other, and that coupling drops out
when both bits are unselected, so P at code 0 was 87 fF. The shields turn it into load to vss,
55 to 88 fF a bit, so P at code 0 is 409 fF.

The shielded routing was not kept (see "Coupling between the trim capacitors' bottom plates"),
and no layout fix was found. A gain bit's route between its upper and lower trim rows is about
150 um long, and by Magic's area and perimeter coefficients even a bare 0.3 um met2 wire of that
length carries about 12 fF to the substrate (estimate), twice the 5.45 fF unit. The delay can
only follow the code when each gain bit's load is small against its own capacitance or scales
with it, which the split trim rows cannot give. The remedy lies in the gain-trim switch or the
trim scheme and is open, so skew_trimmed stays in signoff/pending. The same load reaches the top
plate in the gain step itself, so gain_residual should be rerun on the extracted array. This has
not been done on the shielded array.

The remedy was then found in the layout and the switch together (design-failure note Gain-trim
steps on the drawn array): the gain capacitors sit together in the rows next to the ports with
their buses next to the array, and the top leg is one small nmos that only holds an unselected
plate's dc level. The skew bench at tt without mismatch (``signoff sim signoff/waitwin.toml skew
--corner tt --samples 0``, commit aede899) then gave -4.2, -0.8 and 4.0 ps at A's codes 13, 31
and 51. Channel A's delay now follows its selected capacitance at 0.24 ps a code, as on the
schematic array, so skew_trimmed misses by the tracking lag of C_T itself: 19 codes are 2 % of
C_T and of a tracking time constant of about 0.25 ns. Meeting 3 ps at those codes needs a faster
sampling network or a gain trim that leaves C_T alone, so skew_trimmed stays in signoff/pending.
When the pre-trim gain mismatch comes from C_T itself, the trim restores both the gain and the
time constant, and the shift cancels.
