Comparator memory without the first-stage reset
===============================================

While the comparator was resized for offset drift, one trial removed the two pmos that
precharge the first-stage nodes, which saved 3 uW at tt and cut the latch nmos share of the
offset by a quarter. A scratch deck at ss, 1.7 V, 0 C with both inputs on C_T and 120 MHz
strobes then answered 1 to -0.39 mV after a +20 mV decision and 0 to +0.39 mV after a -20 mV
decision, while ±2.5 mV still decided correctly (schematic).

Without their own reset the first-stage nodes are recharged only through the latch nmos, which
stop conducting about a threshold below vdd, so the nodes start each decision from voltages
that depend on the decision before. The first-stage reset pmos stay in the design, and the same
deck then decides ±0.39 mV correctly in either order.
