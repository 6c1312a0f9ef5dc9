Array metal3 too close to neighbouring MIM units
================================================

The first drawing of cdac_array gave each unit a met3 tab beside its capm, to a via3 for the
ring dummies and to a via2 in the row gap for the others, with units 1.5 um apart. The KLayout
deck passed, but Magic's full rules gave 10,608 errors of 'MiM cap spacing to unrelated metal3
< 1.34um (capm.11)' (``signoff run signoff/cdac_array.toml --only drc,lvs,lock``).

Magic requires every piece of met3 to stay 1.34 um from any capm other than the one it
surrounds. A tab 0.5 um long beside a unit left 0.9 um to the next unit's capm, and the tabs
into the row gap came within 0.45 um of the row below.

Every tab now leaves its plate downwards into a row gap at least 1.84 um high, so its far end
stays 1.34 um from the next capm. The via2 at its end drops to a met2 stub and a met1 track,
which Magic allows under capm. The row pitch became 3.9 um and DRC is clean in both decks.
