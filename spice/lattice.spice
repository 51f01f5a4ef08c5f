* lattice: one first-order lattice all-pass cell, coil pair and capacitors

.subckt lattice a_p a_n b_p b_n vss
xcoil a_p a_n b_p b_n coil2 lw=3.3n k=0.7 q=15
xcap a_p a_n b_p b_n vss latcap

* cmim bottom plates, about 2% of each 0.4p unit
cbp_ap a_p vss 8f
cbp_an a_n vss 8f
cbp_bp b_p vss 8f
cbp_bn b_n vss 8f

* coil ends to capacitor array
cw_ap a_p vss 5f
cw_an a_n vss 5f
cw_bp b_p vss 5f
cw_bn b_n vss 5f
.ends lattice
