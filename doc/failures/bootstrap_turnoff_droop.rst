cap_top below vdd after turn-off
================================

With xconnect driven from track_b, cap_top still fell 0.25 to 0.27 V below vdd within 200 ps
of every turn-off at ff, 0 C, forward-biasing the vdd junction of xcharge_top
(scratch deck of the device_stress bench, schematic).

The gate takes its charge from the capacitor at track start, so the capacitor tracks at about
0.85 vdd, not vdd. After turn-off xcharge_bottom (then 2 um) pulled cap_bottom to ground in
about 100 ps, which leaves cap_top at that 0.85 vdd until xcharge_top refills it. xcharge_top
only conducts once the gate is low, and it cannot supply 1.1 pF at that rate.

xcharge_bottom is now 0.42/0.5 um, so the last part of cap_bottom's fall takes several
nanoseconds. In the same deck cap_top then stayed within 0.07 V of vdd after turn-off at ff, and
in the final switch (1.75 pF, 12 um xcharge_top) within 0.17 V. The keeper that holds cap_bottom
at ground in the hold phase comes on several nanoseconds after turn-off for the same reason.
