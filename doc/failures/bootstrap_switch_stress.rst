Bootstrap switch terminal voltages
==================================

The device_stress bench drives one channel's pair of bootstrap switches from a sample_driver
through four track and hold cycles at 0.3, 0.9 and 1.5 V. On the schematic
(`signoff sim signoff/waitwin.toml device_stress --corner tt,ss,ff`, commit d0bc3aa) every
corner and both temperature ends break the rule that gate, source and drain stay within 1.95 V
of each other and that no junction is forward biased by more than 0.3 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - max_terminal_v at 0 C, 85 C
     - max_forward_v at 0 C, 85 C
   * - tt, 1.8 V
     - 2.58, 2.52 V
     - 0.59, 0.58 V
   * - ss, 1.7 V
     - 2.59, 2.56 V
     - 0.57, 0.56 V
   * - ff, 1.9 V
     - 2.55, 2.49 V
     - 0.61, 0.61 V

The largest terminal voltage is the drain to source of xoff_cascode at every turn-off. The gate
starts about 1.7 V above the input, and gate_mid falls to about 0.5 V within 20 ps of track_b,
while the gate node needs 80 ps or more to follow. At track start track_b falls about 100 ps
before track rises, so xcharge_bottom is already off when xpgate_start empties pgate into
cap_bottom and the gate starts to draw its charge from the capacitor. cap_bottom falls to about
-0.55 V, which puts 2.47 V across xpgate_off and 2.46 V between the gate and source of
xpgate_start, forward-biases the n+ junctions on cap_bottom and pgate, and takes cap_top 0.61 V
below vdd, so the source junction of xcharge_top conducts too.

Reordering alone does not meet the rule. Scratch decks on the same bench at ff, 85 C gave the
following. Turning xconnect off with an ideal source 20 to 40 ps before xoff turns on left
2.54 V on the cascode, a 16 um cascode brought that to 2.11 V, and cutting xoff to 1 um as well
gave 2.01 V with the sampling edge 120 ps late. A cascode whose gate sits at vdd cannot hold
gate_mid above about 1.3 V while it conducts, so the gate has to come down to about the input
through a device that is referred to cap_bottom and driven from the bootstrapped side. Holding
cap_bottom at track start until track has risen (a local inverter of track on xcharge_bottom)
still left 0.54 V of forward bias, because the gate's charge is drawn while cap_bottom floats.
Holding it until gate_mid has risen (an 8 um keeper from an inverter of gate_mid) cut the
forward bias to 0.27 V but left pgate 2.14 V from vdd. At 1.9 V any device with vdd on its gate
that touches cap_bottom or pgate allows only 50 mV of dip, and a local inverter on a fast edge
overshoots its rail by up to 70 mV.

A floating latch was tried in scratch decks: an nmos from the gate to cap_bottom and xconnect,
both on pgate, weak keepers from pgate to cap_top and cap_bottom on the gate, and a MIM on pgate
kicked by track_b. Its best version reached 2.01 V and 0.44 V at ff, 85 C, and its gate crossed
the input plus a threshold 30 to 60 ps later than now, because the gate's charge lifts the
floating cap_bottom. A kick capacitor large enough to flip the latch against its keepers also
slowed track_b's edge. The cell is unchanged, and the device_stress rows stand in
signoff/pending. A fix needs a switch with a bootstrapped discharge path and its own drive, and
the change goes through design review because it moves the sampling edge and the load on
track_b.
