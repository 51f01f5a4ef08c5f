* nonrecip: the switched branch from tx to rx, Q quad at tx and I quad at rx

.subckt nonrecip t_p t_n r_p r_n gq gqb gi gib vss
xquad_tx t_p t_n s1_p s1_n gq gqb vss swquad
xcell_a s1_p s1_n m_p m_n vss lattice
xcell_b m_p m_n s2_p s2_n vss lattice
xquad_rx r_p r_n s2_p s2_n gi gib vss swquad

* quad to lattice wiring
cw_s1p s1_p vss 6f
cw_s1n s1_n vss 6f
cw_s2p s2_p vss 6f
cw_s2n s2_n vss 6f
.ends nonrecip
