v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cross arms split in two, so each node carries one bottom plate} -20 -220 0 0 0.3 0.3 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=a_p}
C {iopin.sym} -300 -70 0 0 {name=p2 lab=a_n}
C {iopin.sym} -300 -40 0 0 {name=p3 lab=b_p}
C {iopin.sym} -300 -10 0 0 {name=p4 lab=b_n}
C {iopin.sym} -300 20 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=16.2u l=16.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l0a lab=a_p}
C {lab_pin.sym} 0 30 0 0 {name=l0b lab=b_n}
T {w=l=16.2u  cross arm, half of 0.8p} -10 -120 3 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=16.2u l=16.2u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l1a lab=b_n}
C {lab_pin.sym} 200 30 0 0 {name=l1b lab=a_p}
T {w=l=16.2u  other half, plates swapped} 190 -120 3 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C3 model=cap_cmim w=16.2u l=16.2u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l2a lab=a_n}
C {lab_pin.sym} 400 30 0 0 {name=l2b lab=b_p}
T {w=l=16.2u  cross arm, half of 0.8p} 390 -120 3 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C4 model=cap_cmim w=16.2u l=16.2u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l3a lab=b_p}
C {lab_pin.sym} 600 30 0 0 {name=l3b lab=a_n}
T {w=l=16.2u  other half, plates swapped} 590 -120 3 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C5 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l4a lab=a_p}
C {lab_pin.sym} 800 30 0 0 {name=l4b lab=vss}
T {w=l=6.2u  end shunt 58f, quad node balance} 790 -120 3 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C6 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l5a lab=a_n}
C {lab_pin.sym} 1000 30 0 0 {name=l5b lab=vss}
T {w=l=6.2u  end shunt 58f} 990 -120 3 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C7 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l6a lab=b_p}
C {lab_pin.sym} 1200 30 0 0 {name=l6b lab=vss}
T {w=l=6.2u  end shunt 58f} 1190 -120 3 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C8 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l7a lab=b_n}
C {lab_pin.sym} 1400 30 0 0 {name=l7b lab=vss}
T {w=l=6.2u  end shunt 58f} 1390 -120 3 0 0.25 0.25 {}
