Gain residual at ss, 85 C
=========================

A run of the trim bench by hand at ss, 1.7 V, 85 C with +20 mV and +2 % of pre-trim mismatch
left a gain residual of 0.556 % between the channels, against 0.15 %. At 27 C and 1.8 V the
same run measured 0.146 % after its first pass, so the error grows with the move to 85 C and
1.7 V. Apart from the added MIM, which has no temperature coefficient in the kit's model, the
channels differ mainly in their gain codes (14 on A, 32 on B). The suspected cause is the vcm leg of
gain_trim_switch. Its 1 um lvt devices give about 11 kohm at ss (ron_switch.csv), so the
bottom plate of a selected gain capacitor (174 fF for bit 5) follows each top-plate step and
relaxes back to vcm with a time constant near 2 ns, a tail that depends on the gain code and on
temperature. The same tail is a likely reason why the first DAC step at ss is not settled at its
strobe in conversion_time.

The vcm leg now scales with its capacitor, one dac_switch leg set per 27.2 gain units, so every
gain bit relaxes with the DAC's own time constant. The one-session trim bench at ss, 1.7 V, 85 C
with +20 mV and +2 % then gave a gain residual of -0.029 % and an offset residual of -0.079 mV
(``signoff sim signoff/waitwin.toml trim --corner ss``, commit 87ab2a9, schematic). A's gain
code was 15 against 14 in the earlier run, so the channels still differ by as many gain codes.
The bench itself changed in the same step (one session, span from the centre and upper
transitions), so the two runs are not a strict comparison of the leg alone.

With the scaled legs conversion_time is met on the extracted array at ss, 1.7 V: 84.3 ns at 0 C
(``signoff sim signoff/waitwin.toml conversion_time --corner ss --at temp=0``, commit 5d1e78a)
and 79.9 ns at 85 C (the same with ``--at temp=85``, commit 7919d96), against 100 ns, where the
first cut's DAC step had not settled at its strobe. That confirms the leg as the cause of the
unmet conversion time.
