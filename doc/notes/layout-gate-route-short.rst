Ring nodes shorted through a gate route
=======================================

The first assembled ``rfcore`` reported rx_p shorted to s2_p and tx_p to s1_p. The gate-route offsets of the
left quad pointed into the quad, so the ph line on Metal4 crossed the quad's straps, and the rx and tx lines
stopped 2 um short of the lattice capacitors. The offsets now take the sign of the side, and the lines end on
the capacitor pins. In the second pass a via stack placed at the quad's right end shorted all four gates to
vss through the Metal3 gate buses; the tie stack went back to the left end.
