A looser tolerance in the trim bench
====================================

To shorten a trim run, the bench was tried with ``option reltol=2e-3`` in place of the default
1e-3, on the deck with the reduced switches (commit c6e09d2, schematic cells with the extracted
array, run through benches/trim.py with the option added after the circuit load). The first
pass at tt took about a fifth less CPU time, and at 85 C with -20 mV and -2 % the residuals
agreed with the default tolerance to 0.001 mV and 0.0005 %.

At 0 C with +20 mV and +2 % the same codes were chosen, but the residual pass moved both
channels' centre transitions: channel A from -0.178 to -0.622 mV and channel B from 0.023 to
-0.127 mV, so the offset residual went from -0.202 to -0.495 mV, about two thirds of a trim step.
The last decisions of a search are taken within about 40 uV of the comparator's flip point, where
the latch starts from a few tens of microvolts, so an integration error of that order on the held
top plates can turn a decision and move the transition by a search step or more.

The bench keeps the default tolerance. With one-slot probes (commit a213832) the same case at
tt, 0 C, +20 mV and +2 % gave -0.196 mV and 0.0323 % at the default tolerance and -0.184 mV
and 0.0322 % with ``option reltol=5e-4``, so the default stays well inside a trim step.
