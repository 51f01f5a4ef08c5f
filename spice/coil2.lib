* coil2: lumped coupled coil pair of one lattice cell, not drawn
* Each winding is a series L with the series R that gives Q at 2.45 GHz. The
* second winding is wound from b_n back to a_n, so a differential current aids
* the mutual and each arm sees lw*(1+k); a common-mode current sees lw*(1-k).

.subckt coil2 a_p a_n b_p b_n lw=3.8n k=0.7 q=15 r_scale=1
.param rw={2*3.14159265*2.45e9*lw/q*r_scale}
l1 a_p m_p {lw}
r1 m_p b_p {rw}
l2 b_n m_n {lw}
r2 m_n a_n {rw}
k12 l1 l2 {k}
.ends coil2
