v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {latch a on clk gives i, latch b on clkb gives q} -20 -290 0 0 0.3 0.3 {}
T {div_run low opens latch a and pulls aq low, latch b then copies it} -20 -260 0 0 0.3 0.3 {}
T {latch b carries the same stacks with its run devices held on} -20 -230 0 0 0.3 0.3 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -70 0 0 {name=p2 lab=clkb}
C {ipin.sym} -400 -40 0 0 {name=p3 lab=div_run}
C {opin.sym} -400 -10 0 0 {name=p4 lab=i}
C {opin.sym} -400 20 0 0 {name=p5 lab=ib}
C {opin.sym} -400 50 0 0 {name=p6 lab=q}
C {opin.sym} -400 80 0 0 {name=p7 lab=qb}
C {iopin.sym} -400 110 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 140 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=aqb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=bqb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=na}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {w=3u  n write} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=aq}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=bq}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=na}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {w=3u  n write} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=na}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=ra}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {w=4u  clock foot} 560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=ra}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=div_run}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {w=4u  run foot, opens latch a in reset} 860 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=M5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l17 lab=pa}
C {lab_pin.sym} -20 340 0 0 {name=l18 lab=bq}
C {lab_pin.sym} 20 370 0 1 {name=l19 lab=aq}
C {lab_pin.sym} 20 340 0 1 {name=l20 lab=vdd}
T {w=8u  p write, rises with the} -40 400 0 0 0.2 0.2 {}
T {opposite n fall at every corner} -40 422 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 340 0 0 {name=M6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 310 0 1 {name=l21 lab=pa}
C {lab_pin.sym} 280 340 0 0 {name=l22 lab=bqb}
C {lab_pin.sym} 320 370 0 1 {name=l23 lab=aqb}
C {lab_pin.sym} 320 340 0 1 {name=l24 lab=vdd}
T {w=8u  p write} 260 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 340 0 0 {name=M7 l=0.13u w=10u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 310 0 1 {name=l25 lab=sa}
C {lab_pin.sym} 580 340 0 0 {name=l26 lab=clkb}
C {lab_pin.sym} 620 370 0 1 {name=l27 lab=pa}
C {lab_pin.sym} 620 340 0 1 {name=l28 lab=vdd}
T {w=10u  clock head} 560 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 340 0 0 {name=M8 l=0.13u w=10u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 310 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 880 340 0 0 {name=l30 lab=rst}
C {lab_pin.sym} 920 370 0 1 {name=l31 lab=sa}
C {lab_pin.sym} 920 340 0 1 {name=l32 lab=vdd}
T {w=10u  run head} 860 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=M9 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 680 0 0 {name=l34 lab=aqb}
C {lab_pin.sym} 20 710 0 1 {name=l35 lab=aq}
C {lab_pin.sym} 20 680 0 1 {name=l36 lab=vdd}
T {w=0.9u  keeper, static hold} -40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 680 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 650 0 1 {name=l37 lab=aq}
C {lab_pin.sym} 280 680 0 0 {name=l38 lab=aqb}
C {lab_pin.sym} 320 710 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 320 680 0 1 {name=l40 lab=vss}
T {w=0.6u  keeper} 260 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 680 0 0 {name=M11 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 650 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 580 680 0 0 {name=l42 lab=aq}
C {lab_pin.sym} 620 710 0 1 {name=l43 lab=aqb}
C {lab_pin.sym} 620 680 0 1 {name=l44 lab=vdd}
T {w=0.9u  keeper} 560 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 680 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 650 0 1 {name=l45 lab=aqb}
C {lab_pin.sym} 880 680 0 0 {name=l46 lab=aq}
C {lab_pin.sym} 920 710 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 920 680 0 1 {name=l48 lab=vss}
T {w=0.6u  keeper} 860 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1020 0 0 {name=M13 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l49 lab=bqb}
C {lab_pin.sym} -20 1020 0 0 {name=l50 lab=aq}
C {lab_pin.sym} 20 1050 0 1 {name=l51 lab=nb}
C {lab_pin.sym} 20 1020 0 1 {name=l52 lab=vss}
T {w=3u  n write} -40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1020 0 0 {name=M14 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 990 0 1 {name=l53 lab=bq}
C {lab_pin.sym} 280 1020 0 0 {name=l54 lab=aqb}
C {lab_pin.sym} 320 1050 0 1 {name=l55 lab=nb}
C {lab_pin.sym} 320 1020 0 1 {name=l56 lab=vss}
T {w=3u  n write} 260 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1020 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 990 0 1 {name=l57 lab=nb}
C {lab_pin.sym} 580 1020 0 0 {name=l58 lab=clkb}
C {lab_pin.sym} 620 1050 0 1 {name=l59 lab=rb}
C {lab_pin.sym} 620 1020 0 1 {name=l60 lab=vss}
T {w=4u  clock foot} 560 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1020 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 990 0 1 {name=l61 lab=rb}
C {lab_pin.sym} 880 1020 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 920 1050 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 920 1020 0 1 {name=l64 lab=vss}
T {w=4u  held on, matches M4} 860 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1360 0 0 {name=M17 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l65 lab=pb}
C {lab_pin.sym} -20 1360 0 0 {name=l66 lab=aqb}
C {lab_pin.sym} 20 1390 0 1 {name=l67 lab=bq}
C {lab_pin.sym} 20 1360 0 1 {name=l68 lab=vdd}
T {w=8u  p write} -40 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1360 0 0 {name=M18 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1330 0 1 {name=l69 lab=pb}
C {lab_pin.sym} 280 1360 0 0 {name=l70 lab=aq}
C {lab_pin.sym} 320 1390 0 1 {name=l71 lab=bqb}
C {lab_pin.sym} 320 1360 0 1 {name=l72 lab=vdd}
T {w=8u  p write} 260 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1360 0 0 {name=M19 l=0.13u w=10u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1330 0 1 {name=l73 lab=sb}
C {lab_pin.sym} 580 1360 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 620 1390 0 1 {name=l75 lab=pb}
C {lab_pin.sym} 620 1360 0 1 {name=l76 lab=vdd}
T {w=10u  clock head} 560 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1360 0 0 {name=M20 l=0.13u w=10u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1330 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 880 1360 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 920 1390 0 1 {name=l79 lab=sb}
C {lab_pin.sym} 920 1360 0 1 {name=l80 lab=vdd}
T {w=10u  held on, matches M8} 860 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=M21 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} -20 1700 0 0 {name=l82 lab=bqb}
C {lab_pin.sym} 20 1730 0 1 {name=l83 lab=bq}
C {lab_pin.sym} 20 1700 0 1 {name=l84 lab=vdd}
T {w=0.9u  keeper} -40 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1700 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1670 0 1 {name=l85 lab=bq}
C {lab_pin.sym} 280 1700 0 0 {name=l86 lab=bqb}
C {lab_pin.sym} 320 1730 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 320 1700 0 1 {name=l88 lab=vss}
T {w=0.6u  keeper} 260 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1700 0 0 {name=M23 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1670 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 580 1700 0 0 {name=l90 lab=bq}
C {lab_pin.sym} 620 1730 0 1 {name=l91 lab=bqb}
C {lab_pin.sym} 620 1700 0 1 {name=l92 lab=vdd}
T {w=0.9u  keeper} 560 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1700 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1670 0 1 {name=l93 lab=bqb}
C {lab_pin.sym} 880 1700 0 0 {name=l94 lab=bq}
C {lab_pin.sym} 920 1730 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 920 1700 0 1 {name=l96 lab=vss}
T {w=0.6u  keeper} 860 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2040 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2010 0 1 {name=l97 lab=aq}
C {lab_pin.sym} -20 2040 0 0 {name=l98 lab=rst}
C {lab_pin.sym} 20 2070 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 2040 0 1 {name=l100 lab=vss}
T {w=0.5u  reset, pulls aq low} -40 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2040 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2010 0 1 {name=l101 lab=aqb}
C {lab_pin.sym} 280 2040 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 320 2070 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 320 2040 0 1 {name=l104 lab=vss}
T {w=0.5u  off, equal drain load on aqb} 260 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2040 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2010 0 1 {name=l105 lab=bq}
C {lab_pin.sym} 580 2040 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 620 2070 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 620 2040 0 1 {name=l108 lab=vss}
T {w=0.5u  off, load on bq} 560 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2040 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2010 0 1 {name=l109 lab=bqb}
C {lab_pin.sym} 880 2040 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 920 2070 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 920 2040 0 1 {name=l112 lab=vss}
T {w=0.5u  off, load on bqb} 860 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2380 0 0 {name=M29 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2350 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} -20 2380 0 0 {name=l114 lab=div_run}
C {lab_pin.sym} 20 2410 0 1 {name=l115 lab=rst}
C {lab_pin.sym} 20 2380 0 1 {name=l116 lab=vdd}
T {w=0.75u} -40 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2380 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2350 0 1 {name=l117 lab=rst}
C {lab_pin.sym} 280 2380 0 0 {name=l118 lab=div_run}
C {lab_pin.sym} 320 2410 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 320 2380 0 1 {name=l120 lab=vss}
T {w=0.5u} 260 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2380 0 0 {name=M31 l=0.18u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2350 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 580 2380 0 0 {name=l122 lab=aqb}
C {lab_pin.sym} 620 2410 0 1 {name=l123 lab=i}
C {lab_pin.sym} 620 2380 0 1 {name=l124 lab=vdd}
T {w=5u l=0.18u  output, drives 36 fF} 560 2440 0 0 0.2 0.2 {}
T {long l halves the length-mismatch skew} 560 2462 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2380 0 0 {name=M32 l=0.18u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2350 0 1 {name=l125 lab=i}
C {lab_pin.sym} 880 2380 0 0 {name=l126 lab=aqb}
C {lab_pin.sym} 920 2410 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 920 2380 0 1 {name=l128 lab=vss}
T {w=2.5u l=0.18u  output} 860 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2720 0 0 {name=M33 l=0.18u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2690 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} -20 2720 0 0 {name=l130 lab=aq}
C {lab_pin.sym} 20 2750 0 1 {name=l131 lab=ib}
C {lab_pin.sym} 20 2720 0 1 {name=l132 lab=vdd}
T {w=5u l=0.18u  output} -40 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2720 0 0 {name=M34 l=0.18u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2690 0 1 {name=l133 lab=ib}
C {lab_pin.sym} 280 2720 0 0 {name=l134 lab=aq}
C {lab_pin.sym} 320 2750 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 320 2720 0 1 {name=l136 lab=vss}
T {w=2.5u l=0.18u  output} 260 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2720 0 0 {name=M35 l=0.18u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2690 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 580 2720 0 0 {name=l138 lab=bqb}
C {lab_pin.sym} 620 2750 0 1 {name=l139 lab=q}
C {lab_pin.sym} 620 2720 0 1 {name=l140 lab=vdd}
T {w=5u l=0.18u  output} 560 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2720 0 0 {name=M36 l=0.18u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2690 0 1 {name=l141 lab=q}
C {lab_pin.sym} 880 2720 0 0 {name=l142 lab=bqb}
C {lab_pin.sym} 920 2750 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 920 2720 0 1 {name=l144 lab=vss}
T {w=2.5u l=0.18u  output} 860 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3060 0 0 {name=M37 l=0.18u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3030 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} -20 3060 0 0 {name=l146 lab=bq}
C {lab_pin.sym} 20 3090 0 1 {name=l147 lab=qb}
C {lab_pin.sym} 20 3060 0 1 {name=l148 lab=vdd}
T {w=5u l=0.18u  output} -40 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3060 0 0 {name=M38 l=0.18u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3030 0 1 {name=l149 lab=qb}
C {lab_pin.sym} 280 3060 0 0 {name=l150 lab=bq}
C {lab_pin.sym} 320 3090 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 320 3060 0 1 {name=l152 lab=vss}
T {w=2.5u l=0.18u  output} 260 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3060 0 0 {name=M39 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3030 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 580 3060 0 0 {name=l154 lab=i}
C {lab_pin.sym} 620 3090 0 1 {name=l155 lab=ib}
C {lab_pin.sym} 620 3060 0 1 {name=l156 lab=vdd}
T {w=0.9u  weak, aligns i and ib} 560 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3060 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3030 0 1 {name=l157 lab=ib}
C {lab_pin.sym} 880 3060 0 0 {name=l158 lab=i}
C {lab_pin.sym} 920 3090 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 920 3060 0 1 {name=l160 lab=vss}
T {w=0.6u  align} 860 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3400 0 0 {name=M41 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} -20 3400 0 0 {name=l162 lab=ib}
C {lab_pin.sym} 20 3430 0 1 {name=l163 lab=i}
C {lab_pin.sym} 20 3400 0 1 {name=l164 lab=vdd}
T {w=0.9u  align} -40 3460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3400 0 0 {name=M42 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3370 0 1 {name=l165 lab=i}
C {lab_pin.sym} 280 3400 0 0 {name=l166 lab=ib}
C {lab_pin.sym} 320 3430 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 320 3400 0 1 {name=l168 lab=vss}
T {w=0.6u  align} 260 3460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3400 0 0 {name=M43 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3370 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 580 3400 0 0 {name=l170 lab=q}
C {lab_pin.sym} 620 3430 0 1 {name=l171 lab=qb}
C {lab_pin.sym} 620 3400 0 1 {name=l172 lab=vdd}
T {w=0.9u  weak, aligns q and qb} 560 3460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3400 0 0 {name=M44 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3370 0 1 {name=l173 lab=qb}
C {lab_pin.sym} 880 3400 0 0 {name=l174 lab=q}
C {lab_pin.sym} 920 3430 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 920 3400 0 1 {name=l176 lab=vss}
T {w=0.6u  align} 860 3460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3740 0 0 {name=M45 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3710 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} -20 3740 0 0 {name=l178 lab=qb}
C {lab_pin.sym} 20 3770 0 1 {name=l179 lab=q}
C {lab_pin.sym} 20 3740 0 1 {name=l180 lab=vdd}
T {w=0.9u  align} -40 3800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3740 0 0 {name=M46 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3710 0 1 {name=l181 lab=q}
C {lab_pin.sym} 280 3740 0 0 {name=l182 lab=qb}
C {lab_pin.sym} 320 3770 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 320 3740 0 1 {name=l184 lab=vss}
T {w=0.6u  align} 260 3800 0 0 0.2 0.2 {}
