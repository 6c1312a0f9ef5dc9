Converter codes under a looser reltol
=====================================

To shorten the whole-converter transients, the converter deck (four levels a channel, logic in
Icarus) was run at tt with ``.options reltol=2e-3`` beside its default of 1e-3, outside sign-off
(``ngspice -b`` on the deck that ``signoff sim`` writes). The transient took 213 s of CPU against
312 s, but channel A's code for its level at -621.7 mV came out as 118 against 117. The other
seven codes were the same. That code lay 0.24 LSB inside its transition at the default reltol,
so the looser tolerance moves a decision by a quarter of an LSB, which is a quarter of the row's
limit. ``abstol=1e-10 vntol=1e-5`` on top of it gave the same codes as reltol alone and no further
gain. ``method=gear`` was slower, and a 1 ns step limit in place of 200 ps gave the same codes
with slightly more time points and no saving beyond the spread between runs.

The agreement deck (17 conversions a channel, trim codes at the ends) was run the same way at tt
with reltol=2e-3. Two of its 34 codes moved by one LSB (channel A, 532 to 531 and 234 to 233),
for 1089 s of CPU against 1325 s.

Fix
---

The converter and agreement decks keep ngspice's default reltol. The converter decks' time is
cut by running fewer conversions instead.
