Via enclosures on the quad teeth and the vss trunk
==================================================

The second pass of the core failed M4.c1 where the Via3 cuts on the new Metal3 teeth ended exactly at the edge
of the Metal4 plates, and TV1.d and TM1.b where the vss links on TopMetal1 were 2 um tall, as tall as their
TopVia1 regions and 1.55 um from the lattice shunt plates. The Metal4 plates now reach 0.05 um past the cuts,
and the vss links are 1.64 um tall with their vias inset. A 3.82 um bus also left room for one TopVia2 row only,
so the drain vias were moved to let the b buses grow to 4.0 um and take two.
