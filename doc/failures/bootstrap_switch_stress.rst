Bootstrap switch terminal voltages
==================================

The device_stress bench drives one channel's pair of bootstrap switches from a sample_driver
through four track and hold cycles at 0.3, 0.9 and 1.5 V. On the schematic
(`signoff sim signoff/waitwin.toml device_stress --corner tt,ss,ff`, commit d0bc3aa) every
corner and both temperature ends broke the rule that gate, source and drain stay within 1.95 V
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

The grounded cascode is also at the limit without any transient. At ss, 0 C with the input at
1.5 V it sits at 1.95 V while the switch tracks (gate 3.07 V, gate_mid 1.12 V), because its
source cannot rise above vdd less a threshold with body effect.

A floating latch was tried in scratch decks. An nmos from the gate to cap_bottom and xconnect
share pgate, weak keepers from pgate to cap_top and cap_bottom take the gate, and a MIM of about
160 fF kicks pgate from a local inverter of track. About 390 fF of MIM on cap_bottom absorbs the
gate's charge at turn-off, and an 8 um nmos driven from a copy of the gate holds cap_bottom at
track start. Its best version met both limits at ff at both temperature ends (1.950 V, 0.25 V),
with the gate crossing the input plus a threshold 20 ps later and 20 to 35 % more slowly, and
tracking settled as before. It failed at tt, 85 C and ss, 0 C (2.18 and 2.21 V between pgate and
the gate at the first track start), its gate copy reached 2.02 V at ss, 0 C, and a small change
of one keeper or of the kick inverter broke it at ff.

Fix
---

The devices that must stand more than vdd are now the kit's thick-oxide g5v0d10v5 at
L = 0.5 um, judged against their own 5.0 V range in the new row device_stress_thick_terminal.
These are the cascode, xconnect, xcharge_top and a new keeper on cap_bottom. Three changes of
order and timing keep every 1.8 V device and every junction inside the rule.

- xconnect takes track_b on its gate. It opens on the driver's own edge at turn-off, and its
  gate never needs to rise above vdd, so pgate and its three devices are gone.
- xkeep (32 um, thick) holds cap_bottom at ground through the hold phase and for 0.4 ns (ff)
  to 0.8 ns (ss) after track_b falls, so the gate's charge comes from a grounded capacitor.
  The delay is a 200 fF MOS capacitor pulled down by 1.5 um and up by a 0.42/1 um pmos, so
  the keeper comes back on several nanoseconds after turn-off.
- xcharge_bottom is cut to 0.42/0.5 um. After turn-off cap_bottom then falls slowly enough for
  xcharge_top to hold cap_top near vdd.

No 1.8 V device is driven from track any more, because the driver's track rises 80 mV above vdd
at ff at every turn-off (see Driver overshoot on the switch's local logic). The thick devices
add about 80 fF to what the gate charges from the capacitor (estimated from the drop in Vgs),
which alone cut Vgs at ss, 0 C from 1.57 to 1.47 V with the input at 1.5 V. The capacitor is therefore 29 um square
(about 1.75 pF) and xconnect 12 um, which restores Vgs to 1.55 V.

The same bench and command at commit 109ab85 (schematic) gives the following, all met.

.. list-table::
   :header-rows: 1

   * - Corner
     - max_terminal_v at 0 C, 85 C
     - max_thick_terminal_v at 0 C, 85 C
     - max_forward_v at 0 C, 85 C
   * - tt, 1.8 V
     - 1.842, 1.836 V
     - 3.17, 3.16 V
     - 0.148, 0.142 V
   * - ss, 1.7 V
     - 1.839, 1.828 V
     - 3.10, 3.10 V
     - 0.218, 0.226 V
   * - ff, 1.9 V
     - 1.935, 1.933 V
     - 3.23, 3.23 V
     - 0.168, 0.159 V

The largest 1.8 V figure at ff is the keeper's gate about 35 mV above vdd, next to the
driver's own track_b at 1.93 V on xoff. The largest forward bias is at ss, where cap_top sits
about 0.22 V below vdd and cap_bottom 0.15 V below ground while the gate draws its charge.

The switch samples as before. The following come from scratch decks of the device_stress bench
(schematic), old switch against new.

.. list-table::
   :header-rows: 1

   * - Figure at ss, 1.7 V, 0 C
     - Before
     - After
   * - sampling edge, track through half of vdd to gate below top plate plus 0.5 V
     - 138 to 163 ps
     - 172 to 179 ps
   * - Vgs while tracking, vin 0.3, 0.9, 1.5 V
     - 1.59, 1.59, 1.57 V
     - 1.58, 1.57, 1.55 V
   * - tracking to 0.25 LSB after the bench's 1.2 V step a side
     - 3.24 ns
     - 3.67 ns

The skew bench with five mismatch samples (`signoff sim signoff/waitwin.toml skew --corner tt`
and `--corner ss`, `--samples 5`, schematic) gives a sigma of 0.88 ps at tt and 2.58 ps at ss,
against 1.35 and 1.88 ps for the old switch with the same seeds. Five samples resolve sigma only
to about a third of its value, so the 30-sample skew row is the judge.
