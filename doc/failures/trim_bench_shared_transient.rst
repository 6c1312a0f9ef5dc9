One transient for the trim bench's first two passes
===================================================

The first and second passes of the trim bench both run at 27 C and 1.8 V, so they were tried in
one transient. The transient paused after the first pass's last decision (an ngspice stop
condition on a bench marker source), the bench read the decisions, set the second pass's codes,
brackets and probe levels by ``alter`` and resumed. This saves the second pass's power-up of
35 ns. The measurements below are CPU seconds of each ngspice run, taken from benches/trim.py run
outside sign-off on the decks of ``signoff sim signoff/waitwin.toml trim --samples 0 --at temp=0
--at pre_offset_mv=20 --at pre_gain_pct=2``.

With a leading slot
-------------------

After the first pass the input steps down by 0.4 V from the upper probe to the second pass's
first centre level. To give the first counted slot the same history as after power-up, the
continued pass began with a leading slot that tracked and sampled that level once.

.. list-table:: Second pass at tt
   :header-rows: 1

   * - Deck
     - Simulated
     - CPU
   * - own transient from power-up
     - 97 ns
     - 54.6 s
   * - continued, leading slot with a strobe
     - 84 ns
     - 53.1 s
   * - continued, leading slot without a strobe
     - 84 ns
     - 55.7 s

The trim codes and the residuals agreed with the separate passes to within one search step.
The leading slot cost 9 to 13 CPU seconds, as much as the power-up that it replaced, because it
holds the clock, driver and switch activity of a slot and follows the step of every code and
level at the pause. Two runs of the same first pass on the same deck differed by 10 % in CPU time
with the host's load, which is more than the saving.

Without a leading slot
----------------------

At ss, 0 C, without the leading slot, the second pass read channel B's centre transition at
-0.520 mV against -0.017 mV in its own transient, with the same first-pass codes. Its first
centre probe followed the upper probe 0.4 V above it, and at ss part of that step settles slower
than a slot (design-failure note One-level probes in the trim bench). The second codes moved
(gain code of A from 12 to 9, offset code of B from 0 to -1) and the gain residual became
-0.258 %, outside the 0.15 % limit.

Fix
---

Every pass keeps its own transient from power-up.
