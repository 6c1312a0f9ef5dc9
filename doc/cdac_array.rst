Capacitor array layout
======================

The layout of cdac_array holds one channel's differential capacitor DAC with its offset and
gain trim capacitors, all sky130_fd_pr__cap_mim_m3_1. It is drawn by ``layout/cdac_array.py``
with gdstk and written to ``build/layout/cdac_array.gds`` by ``make layout``. The cell measures
157.2 x 177.6 um (27,917 um\ :sup:`2`).

.. figure:: cdac_array.png
   :width: 60 %

   The drawn array, made by ``layout/cdac_array_png.py`` (``make layout-image``). Capm is
   orange, met3 green, met4 red, met2 magenta and met1 blue.

Floorplan
---------

The array is two halves, p on the left and n on the right, and the n half is the exact mirror
image of the p half. Each half is a grid of 16 columns and 43 rows at a pitch of 3.5 um across
and 3.9 um up, with one capm unit centred in every cell. The 32 middle rows hold the binary
array. Two rows above it and two below hold the offset trim, and the seven rows below those hold
the gain trim, one bit a row. A ring of 2 x 2 um dummy units surrounds each half, and the two inner ring
columns share one met4 strip.

.. list-table:: Units of one half
   :header-rows: 1

   * - Unit
     - Capm
     - Units
     - Value at tt
   * - binary bits 8 to 0 and dummy_p
     - 2 x 2 um
     - 511 and 1
     - 9.25 fF
   * - offset trim, bits 5 to 0
     - 1 x 1 um
     - 63, with one shorted dummy
     - 2.65 fF
   * - gain trim, bits 5 to 0
     - 1.5 x 1.5 um, bits 3 to 0 1.51, 1.52, 1.55 and 1.61 um square
     - 63
     - 5.45 fF (bits 5 and 4) to 6.20 fF (bit 0)
   * - ring
     - 2 x 2 um
     - 122, shorted
     -

The unit values are those of the kit's model at tt, as measured by the testbench below.

Each unit has its own met3 bottom plate, 0.14 um wider than its capm on every side, and four
via3 from its capm to met4. A 0.5 um met3 tab leaves the plate downwards into the row gap, where
a via2 drops it to a met2 stub. The stub carries it down to the unit's own met1 track, and the
tracks of a row run under it and the row below out to the buses on the outer side of the half.
Each net has one met2 bus, which ends at the bottom edge, where its port is labelled. The buses
of bits 8, 7 and 6 are 2.0, 1.0 and 0.6 um wide and doubled on met3, so their series resistance
stays near 2.5 ohm for bit 8 (estimated from Magic's sheet and via resistances, because the
extraction is capacitance only).

Top plates are met4 strips along every row, over the via3 of the units, joined by three met4
spines between columns 4, 8 and 12. Most of a top plate's fringe goes to its own units' plates.
The rest comes from the spines crossing the row gaps and from the strips passing over the lowest
tracks of the row above, and it gives the small differences between bits listed below.

Three rules set the pitch. Magic requires met3 to stay 1.34 um from any capm other than its own
plate's (capm.11) and via2 to stay clear of capm (capm.8), and the KLayout deck requires 1.2 um
between bottom plates. A 2 um unit therefore sits 1.5 um from its neighbours across, and 1.9 um
up, where the tab and its via2 are placed.

The substrate is tapped by a p+ strip under the bottom ring row, which one via stack ties to the
ring's met4 and so to vss.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer and place
   * - top_p, top_n
     - met4, on the middle spine of each half
   * - bottom_p8..0, bottom_n8..0, dummy_p, dummy_n
     - met2, bus ends at the bottom edge, outer side of each half
   * - offset_p5..0, offset_n5..0
     - met2, bus ends at the bottom edge, outside the binary buses
   * - gain_p5..0, gain_n5..0
     - met2, at the outer end of each gain row's track, between the ring and the buses
   * - vss
     - met4, the strip between the halves, tied to the substrate tap

Common-centroid placement
-------------------------

Bits 8 to 5 fill whole rows. Counting outwards from the two centre rows, the rows on each side
take bits 8, 7, 8, 6, 8, 7, 8, 5, 8, 7, 8, 6, 8, 7, 8, the same order above and below. The two
centre rows hold bits 4 to 0 and dummy_p, and the lower row is the upper one turned through
180 degrees about the centre of the half. Every unit of bits 8 to 1 therefore has a partner
placed point-symmetrically about the centre, and their centroids fall exactly on it. The single
unit of bit 0 and dummy_p share the two centre cells, half a pitch from the centre each way.

Each offset-trim bit is split between a row above and a row below the binary array in the same
way, so bits 5 to 1 are centred exactly. Offset bit 0 has its place taken by a dummy in the
mirrored row, with both plates on the top plate, so it carries no charge.

The gain-trim capacitors are not common-centroid, because the trim procedure measures the gain
step and their matching does not matter. Each gain bit has rows of its own below the offset rows
(bit 5 two, every other bit one), and its units sit in order from column 0, the column next to the
ring on the port side. The bit's track runs under its own units only, out past the ring to the
bit's port, so every unit of every bit has the same 3.5 um of track and each bit the same lead.
A met1 and met2 shield below each gain track, tied to vss through a tab of the ring dummy in
column -1, keeps the track away from the row below. An unselected gain plate is tied to its top
plate, so any load of its wiring joins C_T and leaves it when the bit is selected. The kit's MIM
spreads by about 22 % between the corners and the wiring does not, so only a load that scales
with the bit keeps the steps binary at every corner (design-failure notes Gain-trim steps on the
drawn array and Uneven gain-trim steps). Each bit's lead and port add about 0.62 fF whatever its
size, so the units of bits 3 to 0 are drawn slightly larger to take that load up at tt. Bits 4
and 5 still see about 1 fF between their neighbouring rows, and the smaller pairs 0.1 to 0.5 fF
(extraction).

The script counts the units of every net and computes every centroid before it writes the GDS,
and stops if a count differs from the schematic or a centroid of binary or offset bits 1 to 8
is off centre.

Dummies
-------

Ring dummies have both plates on vss, through a met3 tab and via3 under the ring's met4, and the
offset trim's dummy has both plates on its top plate. LVS drops shorted devices, so the
schematic needs no change for them. dummy_p and dummy_n keep their single unit each.

LVS and extraction
------------------

The LVS schematic is ``cells/cdac_array.spice`` without its lines of wire estimates
(``cwire_*``), written to ``build/layout/cdac_array.spice`` by ``make layout``. LVS refuses
ideal elements, and the estimates stand for wiring that the extraction now gives. The
subcircuit in cells/ keeps the estimates for schematic runs of the converter.

The extracted netlist (parasitics "c", ``make extracted``) holds 1,512 kit MIM devices, one for
every drawn unit. Of these, 236 are the shorted dummies (232 on vss). It also holds 518 wiring
capacitors, 2,236 fF in all. The kit's MIM subcircuit adds two series resistors and two inner
nodes to every unit, so ``layout/merge_extracted.py`` writes the units of one size between the
same two nets as one instance with m and mf set to their number, drops the shorted dummies and
sums the wiring capacitors of each pair of nets. signoff/waitwin.toml simulates that netlist,
which signoff matches against the schematic, and an AC run gives the same top-plate capacitance
to seven digits as Magic's own netlist. The array's own configuration uses Magic's netlist.

Results
-------

The figures below are extracted, from ``signoff run signoff/cdac_array.toml`` on commit
4c0b1e2 (SIGNOFF PASS). The gain rows were moved after it, and the run on commit aede899 gave
the same bit-weight errors to three digits, with the gain-plate figures in the table below. They come from the testbench benches/cdac_bit_weights.sp on the
extracted netlist. It steps each bottom plate by vdd/4 through 50 ohm, with the top plates
held to vdd/2 through 1 Gohm, and reads the step of each top plate. The LSB is the mean step of
one binary unit (the sum of the nine bit steps over 511). A second run holds each top plate
through 1 ohm from its own source and integrates the charge that every source delivers. The p
and n sides give the same figures to six digits, so only the p side is listed.

.. list-table:: Bit-weight error, LSB (extracted)
   :header-rows: 1

   * - Bit
     - tt
     - ss
     - ff
   * - 8
     - -0.042
     - -0.034
     - -0.050
   * - 7
     - -0.027
     - -0.023
     - -0.033
   * - 6
     - -0.013
     - -0.011
     - -0.016
   * - 5
     - -0.007
     - -0.006
     - -0.009
   * - 4
     - -0.015
     - -0.012
     - -0.018
   * - 3
     - 0.046
     - 0.038
     - 0.056
   * - 2
     - 0.022
     - 0.018
     - 0.027
   * - 1
     - 0.022
     - 0.018
     - 0.026
   * - 0
     - 0.014
     - 0.011
     - 0.017

The largest error is 0.056 LSB at ff, against the limit of 0.25 LSB in signoff/cdac_array.toml.
The centre rows give bits 3 to 0 slightly more fringe to their top plate per unit (0.50 to
0.58 fF) than the full rows give bits 8 to 5 (0.445 fF).

.. list-table:: Plate parasitics of the p side, fF (extracted)
   :header-rows: 1

   * - Net
     - To top_p
     - To vss
     - To other bottom plates
     - Bottom-plate total beyond its units, bench at tt
   * - bottom_p8
     - 113.9
     - 133.5
     - 126.2
     - 372.3
   * - bottom_p7
     - 56.9
     - 63.0
     - 101.4
     - 220.2
   * - bottom_p6
     - 28.5
     - 36.1
     - 64.1
     - 128.2
   * - bottom_p5
     - 14.2
     - 17.4
     - 32.9
     - 64.5
   * - bottom_p4
     - 7.0
     - 10.0
     - 35.4
     - 52.4
   * - bottom_p3
     - 4.0
     - 4.3
     - 42.1
     - 50.5
   * - bottom_p2
     - 2.0
     - 3.3
     - 38.7
     - 44.0
   * - bottom_p1
     - 1.1
     - 2.8
     - 36.2
     - 40.1
   * - bottom_p0
     - 0.6
     - 2.9
     - 21.8
     - 25.2
   * - dummy_p
     - 0.6
     - 2.8
     - 21.9
     -
   * - offset_p5
     - 7.0
     - 22.6
     - 26.9
     -
   * - gain_p5
     - 10.6
     - 16.5
     - 10.3
     -
   * - gain_p0
     - 0.2
     - 1.9
     - 4.6
     -

The first three columns are read from the extracted netlist. The last is the bench's charge
less the bit's kit units, and it includes the first three. Coupling between bottom plates comes
mostly from the parallel met1 tracks and loads only the switches.

The top plate of each side measures 5,567 fF at tt (6,724 fF at ss, 4,569 fF at ff) in the
bench, against about 5,304 fF in the schematic with its 60 fF estimate. Of the 323 fF beyond the
drawn units, 60 fF is to vss and the rest is fringe to the bottom plates, which grows the
capacitors in proportion. The ratio of DAC to total top-plate capacitance, which sets full scale,
therefore moves by only -0.1 %. The fringe raises the offset trim step by about 8 %.

Sign-off
--------

signoff/cdac_array.toml is a configuration of kind analog with the three corners of the
specification. It runs DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction
and the row bit_weight_error (cdac_bit_weights.max_weight_error_lsb at most 0.25 LSB). The
planted fault tests/faults/cdac_swapped_units.patch swaps the unit sizes of two neighbouring
trim rows, and LVS must fail on it. A whole run takes about 24 s of CPU.
