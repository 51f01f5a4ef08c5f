v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate driven from vdrv, so an en-low header sees vgs = 0} -20 -230 0 0 0.3 0.3 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=en}
C {iopin.sym} -400 -70 0 0 {name=p2 lab=vdrv}
C {iopin.sym} -400 -40 0 0 {name=p3 lab=vdrv_sw}
C {iopin.sym} -400 -10 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdrv}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=g}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdrv}
T {w=3u  gate inverter on vdrv} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=g}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {w=2u  turns the header on in 1 ns} 260 60 0 0 0.2 0.2 {}
T {26 mA inrush} 260 82 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=0.13u w=384u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdrv}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=g}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vdrv_sw}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdrv}
T {w=384u  7 ohm, 35 mV drop at ss 70C} 560 60 0 0 0.2 0.2 {}
T {0.9 uA off at ff 70C, 480u with the receiver} 560 82 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C1 model=cap_cmim w=50u l=50u m=4 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l13 lab=vdrv_sw}
C {lab_pin.sym} 900 30 0 1 {name=l14 lab=vss}
T {50u x 50u m=4  15 pF decoupling} 860 60 0 0 0.2 0.2 {}
T {30 mV ripple at the drivers' edges} 860 82 0 0 0.2 0.2 {}
