Switch gate drags the bootstrap capacitor at turn-off
=====================================================

With the cascode, xconnect and the pgate pull-up in thick oxide, and pgate held at ground while
tracking, the gate still pulled the whole bootstrap capacitor down at every turn-off. At ss, 0 C
with the input at 1.5 V, pgate fell to -0.35 V, cap_top to 1.18 V and cap_bottom to -0.19 V, and
the junction figure was 0.53 V (scratch deck of the device_stress bench, schematic). Tying pgate
to cap_bottom instead, as before, gave the same result, because pgate then follows cap_bottom
down.

The 24 um thick xconnect couples about 30 fF from its channel into pgate, and the channel falls
by about 1.5 V in 100 ps. By hand, an 8 um thick pull-up at L = 0.5 with 1.7 V on its gate
supplies about 0.2 mA against about 0.4 mA of coupled current, so pgate follows the gate down,
xconnect stays on, and the cascode drags cap_top down through it while cap_bottom floats.

xconnect now takes track_b on its gate, which the driver's 20 um pmos holds at vdd, and is cut
to 16 um. cap_top stops about a threshold above vdd and cap_bottom stays above ground.
