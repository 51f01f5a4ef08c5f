Gate overlaps after equalising the edges
========================================

The first resize of the final driver stage alone (PMOS 142 um, NMOS 42 um) left the gate rise 13 to 20% slower
than the fall in the ``clockchain`` bench and moved the overlap at tt from -10 to +31 ps, on the extracted core of
the previous layout with the driver devices resized in its netlist. The rise hardly follows the PMOS width, because
its last part is a PMOS in triode against vdrv_sw while the switch channels fill, and a falling gate with equal
edges reaches mid-rail late, because it must first empty the channels. A narrower NMOS (31.5 um) with an early n2
rise and a late n2 fall (M7 56 um, M8 14 um, both at 0.13 um) restored tt but left ss_cold 10 ps and ss_hot 6 ps
under their old overlaps and ff_hot 5 ps over, since an inverter's delay spreads more over the corners than the
gate's edge. M8 at 0.18 um (20.5 um, with M6 at 7 um for its larger gate) brought every corner within 5 ps of the
old overlaps (``drivers-balanced-edges.rst``).
