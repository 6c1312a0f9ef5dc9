Driver overshoot on the switch's local logic
============================================

Two versions of the keeper timing put a 1.8 V device past 1.95 V at ff, 0 C on the
device_stress bench (scratch decks, schematic).

- A pgate inverter driven from track saw 1.98 V from gate to source. The driver's track rises
  80 mV above vdd for about 20 ps at the start of every turn-off, when q_n's rising edge couples
  through the track inverter before it switches. A 1.8 V device gated by track with its source
  or drain at ground sees vdd plus that bump.
- Delay inverters of 0.42 um at L = 0.5 swung 0.3 V past both rails, giving 2.25 V. The gate of
  the next stage and the long channel of the slow device couple each fast edge into a node that
  the weak device cannot hold.

No 1.8 V device in the switch now takes track. The slow node is a 200 fF MOS capacitor, the
inverter ahead of it carries 35 fF of its own, and the long-channel device is 0.42/1 um, so
every local node stays within about 40 mV of its rail. The largest 1.8 V figure at ff is then
1.93 V.
