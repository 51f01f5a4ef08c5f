Quad fingers shorted by integer division
========================================

The first drawn ``swquad`` failed LVS with every net shorted. Tcl's ``expr`` divided the integers 240, 48 and 2
as integers, so a half finger came out at 2 um instead of 2.5 um and the gate's Metal2 bar landed on the source
columns. Every size taken from the schematic now passes through ``double()`` before it is divided.
