Trim bench operating point with held top plates
===============================================

The one-session trim bench first started every pass from an operating point. With a gain-trim
bit selected, both top plates of a channel are held and reach their DC level only through
junction and subthreshold leakage, so ngspice failed gmin stepping and needed about 2,700
iterations of source stepping (about 15 CPU seconds a pass at tt). Whether Newton converged
directly depended on details far from the cause. With every gain bit deselected and the clock
buffer in the deck it took 67 iterations, and without the clock buffer it needed source
stepping again, after which 20 ns of transient at tt took more than four CPU minutes.

Every pass now starts from power-up with every node at 0 V (``tran ... uic``), as the converter
benches do. The sample drivers' latches are reset by the first rising clock edge with arm held
high, a warm-up strobe sets the comparator's set-reset latch, and the first sample follows
two and a half clock periods of hold in which the bootstrap capacitors charge.
