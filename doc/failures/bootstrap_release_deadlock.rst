Release device holds the switch half on in the hold phase
=========================================================

A thick pmos from cap_top to pgate with the switch gate on its gate was tried, so that pgate
would rise to cap_top and open xconnect as soon as the gate fell. On the device_stress bench
at ss, 0 C the gate then sat at 0.41 to 0.60 V through the hold phase instead of ground, with
pgate at -0.38 V and cap_top at 1.1 V, and tracking had not settled 12 ns after track rose
(scratch deck, schematic).

With pgate low, xconnect ties the gate to cap_top, the gate rises until the release device's
source-to-gate voltage falls below its threshold, and nothing else pulls pgate up. The circuit
has a second stable state, in which vdd feeds the cascode through xcharge_top and xconnect.
Adding back the pull-up from vdd on pgate removed that state, but pgate was still dragged down
at turn-off (see Switch gate drags the bootstrap capacitor at turn-off). xconnect now takes
track_b instead, so its gate has a driven level in both phases.
