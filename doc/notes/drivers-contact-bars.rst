Contact bars between neighbouring guard rings
=============================================

The first driver block failed CntB.a1, CntB.b, CntB.b2 and CntB.h1 wherever the guard rings of two transistors
overlapped, because Magic writes overlapping contacts of two instances as contact bars. The devices now sit edge
to edge with rings that do not overlap, joined by a Metal1 bridge.

The kit's generator at w = 0.5 um also puts the gate's Metal2 pad 0.105 um from the drain and source Metal2
(M2.b), and a single finger's pads are under the 0.144 um2 Metal2 area (M2.d). The enable inverter is drawn
without the generator's gate vias, with its own via stack and stretched pads.
