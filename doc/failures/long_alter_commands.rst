Long alter commands in the shared ngspice library
=================================================

The trim bench drives ngspice through its shared library and rewrites the PWL sources of each
pass with ``alter @source[pwl] = [ ... ]``. A command longer than about 1 kB is cut without a
message, so the sources kept their old vectors or read a truncated list. In one first pass at
tt channel B's bisection state reached 234 V and the run stopped with a time step too small at
4.4 ns, while a shorter schedule of the same deck ran through. A small deck showed the limit
directly: a PWL of 10 points was applied exactly and one of 50 points (1,070 characters) was not.

Long vectors are now built an element at a time (``let altered[k] = value``) and applied with
``alter @source[pwl] = altered``. The session refuses any command of more than 1,000
characters, so the limit can't be met silently again.
