Switch gates overlapping at the crossings
=========================================

With a final driver stage of 40 um NMOS and 80 um PMOS, the ``clockchain`` bench at tt showed ``gi`` and ``gib`` both above mid-rail for 28 ps in every period.
The switch gate charge grows once the gate is above threshold, so a falling gate reaches mid-rail later than a rising one.
The final stage was shifted toward its NMOS (54 um against 110 um, both at 0.18 um), and the same bench shows overlaps of -9 to -10 ps at tt, 17 to 21 ps at ss_hot and -19 to -20 ps at ff_hot.
