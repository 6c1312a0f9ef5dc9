Keeper on cap_bottom released at the wrong time
===============================================

The keeper that holds cap_bottom at ground while the gate draws its charge was first driven
from a NOR of track_b and a delayed track. Released about 150 ps after track rose, it let go
while the gate was at 0.6 V, and cap_bottom fell to -0.25 V at ff, 0 C. Driven from a NOR of
track_b and a delay of track_b, it came on with track_b, after xconnect had already opened on
the same edge, and cap_bottom fell to -0.19 V at ff and to -0.20 V at ss before the keeper
took hold (scratch decks of the device_stress bench, schematic).

The keeper must already hold cap_bottom when xconnect opens, and keep holding until most of the
gate's charge has been drawn. The keeper's gate is now high through the whole hold phase and
falls 0.4 ns (ff) to 0.8 ns (ss) after track_b. cap_bottom then stays within 50 mV of ground at
ff and within 0.16 V at ss, 0 C.
