Divider latch with n-only write
===============================

The first divider latches were written by stacked NMOS alone and pulled up only by their cross-coupled keepers.
At ss_hot, in a transient of the receiver and divider, the rising latch node needed 310 ps after the clock edge, more than half a clock period, and Q moved up to 415 ps from its quarter-period place.
The keeper's PMOS cannot pull up until the other node has fallen, so every rising node lagged by a whole regeneration time.
Each latch now writes with a clocked PMOS stack on the opposite node as well, and the same run shows ``i`` and ``ib`` crossing within 3 ps of each other, 195 ps after the clock edge at ss_hot.
