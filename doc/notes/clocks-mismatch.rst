Crossing spread under mismatch
==============================

The first 21-sample mismatch run of the clock chain at tt gave crossing spreads of up to 10.4 ps, and a Gaussian estimate of its 3-sigma point was about 16 ps against the 12 ps budget.
The kit varies the length of every instance by 2 nm whatever its width, which moves a minimum-length PMOS by 2.2% in current, and the small receiver chain devices added a duty error of 4 ps sigma.
The receiver chain was made four times wider, and the driver's first inverter and final stage and the divider's output inverters went to 0.18 um.
The same run now gives phase sigmas of 1.5 to 1.9 ps, a largest spread of 8.7 ps and an estimated 3-sigma point of 10.8 ps.
