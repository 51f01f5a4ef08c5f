Receiver clock split by a pass gate
===================================

The first receiver made ``clkb`` through an always-on pass gate and ``clk`` through an inverter, both from the second stage.
In a transient of the receiver with the divider as its load at tt, ``clkb`` rose 47.9% of a period after ``clk``, so Q came 11.6 ps early.
The pass gate and the inverter differ in their rise and fall delays, and the difference does not cancel.
The split now takes two equal inverter chains from the first and second stage outputs, cross-coupled at both levels, and the ``clockchain`` bench shows a crossing spread of 1.1 ps at tt and at most 2.7 ps at ss_hot and ff_hot.
