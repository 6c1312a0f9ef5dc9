Trim bench controls without kit buffers
=======================================

The trim bench's track-start, arm and compare controls were driven through 300 ohm in place of
their kit buffers (commit 397f3c3), which takes 32 transistors and the standard-cell library out
of the deck. At tt the residuals stayed within 0.0003 % of gain, and the offset residual moved by
one search step (51 uV), as it does whenever a search's first level falls within a step of the
transition. At ss the gain residual moved by 0.013 to 0.017 % with the same trim codes
(``signoff sim signoff/waitwin.toml trim --corner tt,ss --samples 0 --at temp=0,85`` with both
signs of pre-trim mismatch, commits 7ec0512 and 397f3c3):

.. list-table:: Gain residual at ss
   :header-rows: 1

   * - Temperature, pre-trim mismatch
     - With kit buffers
     - Through 300 ohm
   * - 0 C, +20 mV, +2 %
     - -0.107 %
     - -0.121 %
   * - 85 C, +20 mV, +2 %
     - -0.105 %
     - -0.117 %
   * - 0 C, -20 mV, -2 %
     - 0.053 %
     - 0.070 %
   * - 85 C, -20 mV, -2 %
     - 0.054 %
     - 0.070 %

Cause
-----

The buffer on track-start sets when tracking begins, so without it each sample tracks a little
longer. At ss the upper transition depends on the tracking time, because part of the 0.4 V step
into the upper phase settles slower than a slot (design-failure note One-level probes in the trim
bench). The two channels sit at different gain codes, so that part differs between them and
reaches the gain residual. The delay of the buffers was not measured on its own.

Fix
---

The kit buffer is back on track-start. The arm and compare-enable controls set no edge that a
sample or a strobe sees, so they stay on 300 ohm. At ss, 0 C, +20 mV and +2 % that deck gave the
same spans to 3 uV and a gain residual within 0.0002 % of the deck with all three buffers
(benches/trim.py run on both decks side by side). Any change to the slot timing of the trim bench
must be checked at ss, where the measured spans follow it.
