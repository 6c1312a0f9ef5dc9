Keeper on cap_bottom released at the wrong time
===============================================

The keeper that holds cap_bottom at ground while the gate draws its charge was first driven
from a NOR of track_b and a delayed track. Released about 150 ps after track rose, it let go
while the gate was at 0.6 V, and cap_bottom fell to -0.25 V at ff, 0 C. Driven from a NOR of
track_b and a delay of track_b, it came on with track_b, after xconnect had already opened on
the same edge, and cap_bottom fell to -0.19 V at ff and to -0.20 V at ss before the keeper
took hold (scratch decks of the device_stress bench, schematic).

The keeper must already hold cap_bottom when xconnect opens, and keep holding until the gate is
within a few hundred millivolts of cap_top. The keeper's gate is now high through the whole
hold phase and falls 0.3 ns (ff) to 0.6 ns (ss) after track_b, when the gate has passed about
1.5 V. cap_bottom then stays within 60 mV of ground at every corner.
