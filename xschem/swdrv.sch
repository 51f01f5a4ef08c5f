v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out = in and en, M13 holds out at vss while en is low} -20 -290 0 0 0.3 0.3 {}
T {nand on vdd with its inputs: the phases cross into vdrv_sw at M5 and M6,} -20 -260 0 0 0.3 0.3 {}
T {which keeps its delay off the vdrv ripple} -20 -230 0 0 0.3 0.3 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -70 0 0 {name=p2 lab=en}
C {opin.sym} -400 -40 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -10 0 0 {name=p4 lab=vdrv_sw}
C {iopin.sym} -400 20 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 50 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=n0}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {w=8u  enable gate} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=n0}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {w=8u  enable gate} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=n0}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=mid}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {w=8u  stacked pair, fast n0 fall} 560 60 0 0 0.2 0.2 {}
T {sets the rising gate edge} 560 82 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=mid}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {w=8u  stacked pair} 860 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=M5 l=0.18u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l17 lab=vdrv_sw}
C {lab_pin.sym} -20 340 0 0 {name=l18 lab=n0}
C {lab_pin.sym} 20 370 0 1 {name=l19 lab=n1}
C {lab_pin.sym} 20 340 0 1 {name=l20 lab=vdrv_sw}
T {w=18u l=0.18u  taper 2.6} -40 400 0 0 0.2 0.2 {}
T {long l: length mismatch 1.0 against 2.2%} -40 422 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 340 0 0 {name=M6 l=0.18u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 310 0 1 {name=l21 lab=n1}
C {lab_pin.sym} 280 340 0 0 {name=l22 lab=n0}
C {lab_pin.sym} 320 370 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 340 0 1 {name=l24 lab=vss}
T {w=7u l=0.18u  same l as M5} 260 400 0 0 0.2 0.2 {}
T {so rise and fall track the corners} 260 422 0 0 0.2 0.2 {}
T {7u for M8's longer gate} 260 444 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 340 0 0 {name=M7 l=0.13u w=70.4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 310 0 1 {name=l25 lab=vdrv_sw}
C {lab_pin.sym} 580 340 0 0 {name=l26 lab=n1}
C {lab_pin.sym} 620 370 0 1 {name=l27 lab=n2}
C {lab_pin.sym} 620 340 0 1 {name=l28 lab=vdrv_sw}
T {w=70.4u  early n2 rise starts the gate fall} 560 400 0 0 0.2 0.2 {}
T {ahead, which sets the overlaps} 560 422 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 340 0 0 {name=M8 l=0.18u w=20.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 310 0 1 {name=l29 lab=n2}
C {lab_pin.sym} 880 340 0 0 {name=l30 lab=n1}
C {lab_pin.sym} 920 370 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 340 0 1 {name=l32 lab=vss}
T {w=20.5u l=0.18u  late n2 fall holds the gate rise} 860 400 0 0 0.2 0.2 {}
T {long l keeps the overlaps from ss to ff} 860 422 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=M9 l=0.18u w=132u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l33 lab=vdrv_sw}
C {lab_pin.sym} -20 680 0 0 {name=l34 lab=n2}
C {lab_pin.sym} 20 710 0 1 {name=l35 lab=out}
C {lab_pin.sym} 20 680 0 1 {name=l36 lab=vdrv_sw}
T {w=132u l=0.18u  10 to 90% rise equal to the fall} -40 740 0 0 0.2 0.2 {}
T {into about 1 pF of switch gates and route} -40 762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 680 0 0 {name=M10 l=0.18u w=31.5u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 650 0 1 {name=l37 lab=out}
C {lab_pin.sym} 280 680 0 0 {name=l38 lab=n2}
C {lab_pin.sym} 320 710 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 320 680 0 1 {name=l40 lab=vss}
T {w=31.5u l=0.18u  fall as slow as the rise} 260 740 0 0 0.2 0.2 {}
T {for equal 10 to 90% edges at the gates} 260 762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 680 0 0 {name=M11 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 650 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 580 680 0 0 {name=l42 lab=en}
C {lab_pin.sym} 620 710 0 1 {name=l43 lab=enb}
C {lab_pin.sym} 620 680 0 1 {name=l44 lab=vdd}
T {w=0.75u  en inverter, vdd domain} 560 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 680 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 650 0 1 {name=l45 lab=enb}
C {lab_pin.sym} 880 680 0 0 {name=l46 lab=en}
C {lab_pin.sym} 920 710 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 920 680 0 1 {name=l48 lab=vss}
T {w=0.5u} 860 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1020 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l49 lab=out}
C {lab_pin.sym} -20 1020 0 0 {name=l50 lab=enb}
C {lab_pin.sym} 20 1050 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 1020 0 1 {name=l52 lab=vss}
T {w=4u  holds out at vss} -40 1080 0 0 0.2 0.2 {}
T {after vdrv_sw collapses} -40 1102 0 0 0.2 0.2 {}
