Gain code built from single gain bits
=====================================

The model's capacitance C(g) was first built from bit 8's step at gain code 0 and at each gain
bit alone (codes 1, 2, 4, 8, 16 and 32), each bit adding its own share to C(0), with code 63
simulated as a check. On the extracted array at tt, 27 C (scratch runs of
``benches/model_dac.sp`` in an ngspice session) the bits built C(63) / C(32) as 1.0297 against
1.0254 from code 63's own step, and C(31) / C(32) as 1.0010 against 0.9978. The error is 0.4 %,
about five gain codes.

Cause
-----

Gain bits do not add. A run that stepped bit 8 at every code of one and two gain bits gave the
joint share of each pair, C(i + j) - C(i) - C(j) + C(0), as a share of C(32).

.. list-table:: Joint share of two gain bits, % of C(32) (tt, 27 C, extracted array)
   :header-rows: 1

   * - Bits
     - Joint share
   * - 0 and 1
     - -0.064
   * - 1 and 2
     - -0.072
   * - 2 and 3
     - -0.104
   * - 3 and 4
     - -0.051
   * - 4 and 5
     - -0.108
   * - any two that are not neighbours
     - -0.006 to -0.023

An AC run of the top plate's capacitance in hold (``benches/skew_trimmed_gain.sp`` at the same
corner) gives -0.053, -0.069, -0.108, -0.051 and -0.111 % for the five pairs of neighbours and
0.01 % at most for bit 0 with bits 2 to 5, so the cause is linear coupling between neighbouring
gain capacitors and not the large-signal step. Adding every pair's
joint share overshoots the other way (C(63) / C(32) 0.08 % low), because the couplings saturate
once several bits are selected.

Fix
---

The model adds each bit's own share and the joint share of each two neighbouring bits, from bit 8's
step at codes 3, 6, 12, 24 and 48 as well. That builds C(63) / C(32) within 0.023 to 0.049 % of
its own step over the three corners at 0 and 85 C (model bench), and the model bench fails when
the built and the simulated code 63 differ by more than 0.056 %, a gain code at ff. The gain
trim has since been redrawn one bit a row (design-failure note Uneven gain-trim steps), which
cut the couplings between neighbouring bits to 1 fF at most.
