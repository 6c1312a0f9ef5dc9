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
The trim bench was then run by hand outside sign-off, and the trim rows stood in signoff/pending.

Cause
-----

ngspice's statistics for the first pass alone (314 ns, tt, run by itself on commit 0f49aa3 with
``rusage all``) showed 8.5 Newton iterations a time point (68,433 over 8,074 time points, 1,903
of them rejected), 244 s of device loading and 31 s of subcircuit expansion. The kit's MIM
subcircuit adds two series resistors and two inner nodes to every unit, so the extracted array
brought about 3,000 nodes a channel, but merging its parallel units changed the time of a
conversion_time run by 4 % only. The iterations come from nodes that only capacitors hold: the
top plates after sampling, the unselected trim plates and the bench's own state capacitors.
The same first 100 ns with ``option rshunt=1e12`` took 6,446 iterations (3.6 a time point)
against 26,402, and 41 s of analysis against 144 s. A 1 Tohm shunt on a 5 pF top plate is a
5 s time constant, so the held charge does not move.

Fix
---

Every bench of signoff/waitwin.toml now runs with ``rshunt=1e12`` (the configuration's
[spice] options), and the extracted array is simulated with its parallel units merged (see
layout/merge_extracted.py), which gives the same capacitance to seven digits. A whole trim run
then took 7.6 minutes. The passes were then rebuilt around the comparator's flip point: the
first pass searches the centre transition only, and the gain and the whole second pass come from
probes of two slots each (README, Trim bench), which cuts a run from about 45 slots to 22. The
bench's static controls are driven through 300 ohm rather than kit buffers, which removes 168
devices. Four runs at tt, 0 C and the four pre-trim corners, four at a time, then took 231 to
247 s of CPU each (``signoff sim signoff/waitwin.toml trim --corner tt --at temp=0``, commit
a0263bc, whose deck still drove them through kit buffers), and the bench is back in the sign-off
run.
