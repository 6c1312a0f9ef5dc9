The trim bench on the drawn array
=================================

The one-session trim bench was built and measured on the schematic array, where a run took 7 to
10 CPU minutes. In the first CI run with the drawn array (commit da612ad, stopped) every run of
the first pass missed its span bracket: the bench centred it on a half span of 0.399 V, which the
schematic gave, while the drawn array with the widened gain-trim top legs gives 0.386 V at tt,
0.388 V at ss and 0.382 V at ff (from the converter bench's gain in the same run). Each miss cost
a widened pass, and runs with +20 mV and -2 % stopped with "Timestep too small" at 185 ns of the
first pass. The bracket now sits at 0.386 V and spans 8 mV.

In the next CI run (commit 8b40c57, stopped after 15 minutes) no bracket was missed, but with
eight runs at a time the first pass alone took about 13 minutes, so a run would exceed its 20
minutes and the 24 runs of the two trim rows would hold CI past its 120 minutes. The extracted
array adds about 2,000 capacitors and their nodes to each channel, against 44 on the schematic.
The trim bench is therefore run by hand through offline/trim.toml, and the trim rows stand in
signoff/pending. Whether the timestep failure remains with the new bracket was not seen in that
run. The bench needs a reduced array netlist (one capacitor a bit, with the extracted totals)
or fewer slots before it can return to sign-off.
