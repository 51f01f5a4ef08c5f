Switch path wiring over its resistance budget
=============================================

The first drawn quad carried each switch's drains and sources up to the top metals through five Via2 cuts a
finger column and joined a_n to its pin with a TopMetal1 bridge. Counted from the drawn cuts and the kit's via
resistances, a path came to 0.59 ohm (p) and 0.73 ohm (n) at typical against 0.5 ohm. Every finger now has a
full-length Metal3 tooth, which gives 11 Via2 cuts a column, a_n stays on TopMetal1 up to one 54-cut TopVia2
patch at its pin, and the paths come to 0.42 to 0.46 ohm at typical (0.82 to 0.86 ohm with the worst-case via
resistances). The longer TopMetal1 runs raised the ring-node capacitance (see the layout note).
