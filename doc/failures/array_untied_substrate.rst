Array extracted on an untied substrate
======================================

The first extraction of the array that matched its schematic held an internal node named
untied_substrate, with 78 fF to each top plate and 3 to 128 fF to each bottom plate
(build/signoff/cdac_array/netlists/cdac_array.spice from ``signoff run`` with ``--only
lvs,pex``).

The layout had no substrate contact, so Magic could not join the substrate to vss. In the
converter that node would have floated and coupled every plate to every other through it.

A p+ tap strip now runs under the bottom ring row and one via stack ties it to the ring's met4,
which is vss. The plates' capacitance to the substrate now appears on vss, and the extracted
netlist has no untied node.
