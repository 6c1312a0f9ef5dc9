Crossed corners
===============

Sign-off runs the three corners of the limits file. The specification's ranges also allow
process, supply, temperature and passives to fall the other way, so each block's shortest
bench was run once at the five crossed corners below, outside sign-off, by ``make crossed``
(configuration ``offline/crossed.toml``, logs in ``build/crossed``). The runs below were made on
commit 69166f7 with the extracted array (gain capacitors beside the ports, small nmos top legs),
and without mismatch. A first set on commit 7919d96, before the gain-trim rows and switch were
changed, gave the same device_stress figures, converter errors of 0.71 to 0.93 LSB and skew at
the trimmed codes up to 10.2 ps.

.. list-table:: Crossed corners
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hot_high_supply
     - ss
     - 1.9 V
     - 85 C
     - high
   * - ff_hot_low_supply
     - ff
     - 1.7 V
     - 85 C
     - low
   * - ff_cold
     - ff
     - 1.9 V
     - 0 C
     - low
   * - ss_passives_low
     - ss
     - 1.7 V
     - 0 C
     - low
   * - ff_passives_high
     - ff
     - 1.9 V
     - 85 C
     - high

.. list-table:: Results
   :header-rows: 1

   * - Bench (blocks)
     - Figure and limit
     - Result
   * - converter (every analog block, logic through d_cosim)
     - max_error_lsb, 1 LSB
     - met at every crossed corner: 0.48, 0.42, 0.59, 0.53 and 0.52 LSB in the order above
   * - device_stress (bootstrap_switch, sample_driver, clock_buffer), 0 and 85 C
     - 1.8 V devices 1.95 V, thick devices 5.0 V, junctions 0.3 V
     - missed at ss_hot_high_supply, 85 C (1.958 V on a 1.8 V device, 2 of 10 runs outside),
       met elsewhere; thick devices at most 3.29 V, junctions at most 0.24 V
   * - skew_trimmed (sampling network, trim codes from the top-plate capacitance)
     - skew_ps, 3 ps
     - met at every crossed corner with -2, 0 and +2 % of pre-trim gain mismatch: -1.02 to
       0.53, -0.58 to 0.44, -0.77 to -0.69, -1.51 to 1.16 and -2.81 to -1.86 ps in the order
       above
   * - comparator_drift (comparator), no mismatch
     - both comparators decide and their offsets bisect
     - 0 at every crossed corner, which shows only that the comparator works there

The skew_trimmed row was run alone on commit 62a6c0c (``signoff sim offline/crossed.toml
skew_trimmed --samples 0`` at the five corners), after the gain trim was redrawn one bit a row
with unit switches. The other rows are from commit 69166f7, before that change.

The comparator's drift needs mismatch samples, and the array alone sees only the capacitor
corner, whose two ends the signed-off corners already reach. The missed figures stand in
signoff/pending under crossed_corners.
