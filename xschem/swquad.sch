v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {straight pair on ph, cross pair on phb} -20 -180 0 0 0.3 0.3 {}
T {w=240u  about 5 ohm at ss 70C with 0 dBm swing} -20 -150 0 0 0.3 0.3 {}
T {ng=48  5u fingers, two-sided drain sharing} -20 -120 0 0 0.3 0.3 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=a_p}
C {iopin.sym} -300 -70 0 0 {name=p2 lab=a_n}
C {iopin.sym} -300 -40 0 0 {name=p3 lab=b_p}
C {iopin.sym} -300 -10 0 0 {name=p4 lab=b_n}
C {ipin.sym} -300 20 0 0 {name=p5 lab=ph}
C {ipin.sym} -300 50 0 0 {name=p6 lab=phb}
C {iopin.sym} -300 80 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=a_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ph}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=b_p}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=a_n}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ph}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=b_n}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=0.13u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=a_p}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=phb}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=b_n}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.13u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=a_n}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=phb}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=b_p}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
