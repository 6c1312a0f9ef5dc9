Array via2 at the edge of the MIM spacing
=========================================

With the tabs moved into the row gaps, each via2 sat 0.1 um below its capm, the figure of the
rule. Magic still gave 2,552 errors of 'MiM cap spacing to via2 < 0.1um (capm.8 - via2.4)'
(``signoff run signoff/cdac_array.toml --only drc``).

Magic measures from its via2 contact area, which includes the via's metal enclosure, so a cut
exactly 0.1 um away is too close.

The tab is now 0.5 um long and the via2 sits 0.2 um below its capm. Magic and the KLayout deck
report no violation.
