* carrier at 0, 120, 240 and 180 deg, then each band-edge tone, in one run, with the segment ends of
* measure/plan.py.
* The first segment holds the clock chain's start-up, each later one two periods of settling after its step,
* and an edge segment also the half window that its settle check reads.
.param tramp=50p
.param end_c000={21*tm} end_c120={end_c000+10*tm} end_c240={end_c120+10*tm} end_c180={end_c240+10*tm}
.param end_e2399={end_c180+26*tm} end_e2483={end_e2399+39.5*tm}
.csparam end_first={end_c000}
.csparam end_centre={end_c180}
.csparam end_edges={end_e2483}

* weights, 1 through each segment and ramped down in 50 ps after it
vw_c000 w_c000 0 pwl(0 1 {end_c000} 1 {end_c000+tramp} 0)
vw_c120 w_c120 0 pwl(0 0 {end_c000} 0 {end_c000+tramp} 1 {end_c120} 1 {end_c120+tramp} 0)
vw_c240 w_c240 0 pwl(0 0 {end_c120} 0 {end_c120+tramp} 1 {end_c240} 1 {end_c240+tramp} 0)
vw_c180 w_c180 0 pwl(0 0 {end_c240} 0 {end_c240+tramp} 1 {end_c180} 1 {end_c180+tramp} 0)
vw_e2399 w_e2399 0 pwl(0 0 {end_c180} 0 {end_c180+tramp} 1 {end_e2399} 1 {end_e2399+tramp} 0)
vw_e2483 w_e2483 0 pwl(0 0 {end_e2399} 0 {end_e2399+tramp} 1)

* unit emf; the edge tones are 47 fm/16 and 76 fm/25
bcarrier carrier 0 v = v(w_c000)*sin(2*pi*{fin}*time) + v(w_c120)*sin(2*pi*{fin}*time + 2*pi/3)
+ + v(w_c240)*sin(2*pi*{fin}*time + 4*pi/3) + v(w_c180)*sin(2*pi*{fin}*time + pi)
+ + v(w_e2399)*sin(2*pi*{47*fm/16}*time) + v(w_e2483)*sin(2*pi*{76*fm/25}*time)
