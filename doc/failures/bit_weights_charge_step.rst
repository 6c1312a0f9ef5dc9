Bit-weight testbench charge integration too coarse
==================================================

The first cdac_bit_weights runs gave bottom-plate parasitics that moved between corners by
more than the extraction allows, for example 187.8 fF for bit 7 at tt and 168.7 fF at ss,
although the wiring capacitors are the same at every corner (``signoff run
signoff/cdac_array.toml``, extracted).

The charge of each step was integrated with a 100 ps maximum time step over a 100 ps source
edge, and the error of a few tenths of a percent in the reference unit's charge was multiplied
by 256 units in the parasitic of bit 8.

The transient now runs with a 20 ps maximum step. Bit 7 then reads 182.1 fF at tt and 182.0 fF
at ss. The largest weight error at tt moved only from 0.0542 to 0.0538 LSB.
