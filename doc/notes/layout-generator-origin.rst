Capacitor plates drawn away from their straps
=============================================

The first ``latcap`` failed TM1.b and MIM.e. The kit's capacitor and transistor generators reset the box to
the origin before they draw, so an offset set beforehand was ignored, the plate sat 1.24 um to the left and its
strap missed it. Each device is now drawn at the origin of its own cell, moved there once with
``select area; move``, and placed as a cell.
