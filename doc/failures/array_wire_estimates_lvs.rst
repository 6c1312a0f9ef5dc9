Array wire estimates refused by LVS
===================================

The first LVS of the drawn array against cells/cdac_array.spice failed before netgen ran:
'the schematic holds ideal elements, which can't be drawn: cwire_top_p, cwire_top_n,
cwire_bottom_p8 ... and 15 more' (``signoff run signoff/cdac_array.toml --only drc,lvs,lock``).

The subcircuit carries ideal capacitors that estimate the wiring for schematic runs of the
converter, and sign-off's LVS admits only kit devices.

``make layout`` writes build/layout/cdac_array.spice, the same subcircuit without its
``cwire_*`` lines, and signoff/cdac_array.toml checks the layout against it. The estimates
stay in cells/cdac_array.spice while the converter benches simulate the schematic. LVS then
matched 44 devices and 47 ports.
