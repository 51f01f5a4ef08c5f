dipring model_coil: winding impedances of one lattice cell's coil pair at the carrier
.include $ROOT/spice/ring.spice
.param a1=0 a2=0
.csparam leadc={lead_c}

* the ring's own coil values; winding one runs a_p to b_p, winding two b_n to a_n
xcoil a_p a_n b_p b_n coil2 lw={coil_lw} k={coil_k} q={coil_q}
v1 a_p 0 dc 0 ac {a1}
vb_p b_p 0 0
v2 b_n 0 dc 0 ac {a2}
va_n a_n 0 0

.control
set wr_singlescale
set wr_vecnames
foreach port 1 2
  alterparam a{$port} = 1
  reset
  ac lin 1 2.45e9 2.45e9
  wrdata coil_{$port}.dat i(v1) i(v2)
  alterparam a{$port} = 0
  destroy all
end
echo "lead_c = $&leadc"
.endc
.end
