v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {self-biased receiver on the gated rail vddr} -20 -290 0 0 0.3 0.3 {}
T {x2 and x1 drive two equal chains, cross-coupled at both levels} -20 -260 0 0 0.3 0.3 {}
T {clk and clkb clamped low while rx_on is low} -20 -230 0 0 0.3 0.3 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=clk_in}
C {ipin.sym} -400 -70 0 0 {name=p2 lab=rx_on}
C {opin.sym} -400 -40 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -10 0 0 {name=p4 lab=clkb}
C {iopin.sym} -400 20 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 50 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=20u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=clk_in}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vss}
T {w=20u l=3.6u  50 ohm termination} -40 60 0 0 0.2 0.2 {}
T {20u wide for 6 mA peak} -40 82 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=in1}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=clk_in}
T {18u x 18u  0.49 pF coupling} 260 60 0 0 0.2 0.2 {}
T {93% of the pin swing reaches in1} 260 82 0 0 0.2 0.2 {}
T {bottom plate on the pin} 260 104 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R2 w=0.5u l=39u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l5 lab=x1}
C {lab_pin.sym} 600 30 0 1 {name=l6 lab=in1}
T {w=0.5u l=39u  20 kohm self-bias} 560 60 0 0 0.2 0.2 {}
T {start-up 9 to 15 ns, loop gain 4 to 5} 560 82 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M1 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l7 lab=vddr}
C {lab_pin.sym} 880 0 0 0 {name=l8 lab=in1}
C {lab_pin.sym} 920 30 0 1 {name=l9 lab=x1}
C {lab_pin.sym} 920 0 0 1 {name=l10 lab=vddr}
T {w=12u  p/n 1.5 puts the trip point} 860 60 0 0 0.2 0.2 {}
T {at vddr/2 in every corner} 860 82 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=M2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l11 lab=x1}
C {lab_pin.sym} -20 340 0 0 {name=l12 lab=in1}
C {lab_pin.sym} 20 370 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 20 340 0 1 {name=l14 lab=vss}
T {w=8u  area for a 2 mV trip mismatch} -40 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 340 0 0 {name=M3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 310 0 1 {name=l15 lab=vddr}
C {lab_pin.sym} 280 340 0 0 {name=l16 lab=x1}
C {lab_pin.sym} 320 370 0 1 {name=l17 lab=x2}
C {lab_pin.sym} 320 340 0 1 {name=l18 lab=vddr}
T {w=6u  p/n 1.5 keeps the trip at x1 mid level} 260 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 340 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 310 0 1 {name=l19 lab=x2}
C {lab_pin.sym} 580 340 0 0 {name=l20 lab=x1}
C {lab_pin.sym} 620 370 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 620 340 0 1 {name=l22 lab=vss}
T {w=4u  second stage} 560 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 340 0 0 {name=M5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 310 0 1 {name=l23 lab=vddr}
C {lab_pin.sym} 880 340 0 0 {name=l24 lab=x2}
C {lab_pin.sym} 920 370 0 1 {name=l25 lab=a1}
C {lab_pin.sym} 920 340 0 1 {name=l26 lab=vddr}
T {w=8u  chain from x2} 860 400 0 0 0.2 0.2 {}
T {4x the first cut for duty mismatch} 860 422 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l27 lab=a1}
C {lab_pin.sym} -20 680 0 0 {name=l28 lab=x2}
C {lab_pin.sym} 20 710 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 20 680 0 1 {name=l30 lab=vss}
T {w=4u  chain from x2} -40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 680 0 0 {name=M7 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 650 0 1 {name=l31 lab=vddr}
C {lab_pin.sym} 280 680 0 0 {name=l32 lab=x1}
C {lab_pin.sym} 320 710 0 1 {name=l33 lab=b1}
C {lab_pin.sym} 320 680 0 1 {name=l34 lab=vddr}
T {w=8u  equal to M5} 260 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 680 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 650 0 1 {name=l35 lab=b1}
C {lab_pin.sym} 580 680 0 0 {name=l36 lab=x1}
C {lab_pin.sym} 620 710 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 620 680 0 1 {name=l38 lab=vss}
T {w=4u  equal to M6} 560 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 680 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 650 0 1 {name=l39 lab=vddr}
C {lab_pin.sym} 880 680 0 0 {name=l40 lab=a1}
C {lab_pin.sym} 920 710 0 1 {name=l41 lab=b1}
C {lab_pin.sym} 920 680 0 1 {name=l42 lab=vddr}
T {w=4u  half the chain drive} 860 740 0 0 0.2 0.2 {}
T {pulls a1 and b1 into line} 860 762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1020 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l43 lab=b1}
C {lab_pin.sym} -20 1020 0 0 {name=l44 lab=a1}
C {lab_pin.sym} 20 1050 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 20 1020 0 1 {name=l46 lab=vss}
T {w=2u  align} -40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1020 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 990 0 1 {name=l47 lab=vddr}
C {lab_pin.sym} 280 1020 0 0 {name=l48 lab=b1}
C {lab_pin.sym} 320 1050 0 1 {name=l49 lab=a1}
C {lab_pin.sym} 320 1020 0 1 {name=l50 lab=vddr}
T {w=4u  align} 260 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1020 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 990 0 1 {name=l51 lab=a1}
C {lab_pin.sym} 580 1020 0 0 {name=l52 lab=b1}
C {lab_pin.sym} 620 1050 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 620 1020 0 1 {name=l54 lab=vss}
T {w=2u  align} 560 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1020 0 0 {name=M13 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 990 0 1 {name=l55 lab=vddr}
C {lab_pin.sym} 880 1020 0 0 {name=l56 lab=a1}
C {lab_pin.sym} 920 1050 0 1 {name=l57 lab=clk}
C {lab_pin.sym} 920 1020 0 1 {name=l58 lab=vddr}
T {w=8u  output, drives the divider} 860 1080 0 0 0.2 0.2 {}
T {clocks and 5 fF of route} 860 1102 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1360 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l59 lab=clk}
C {lab_pin.sym} -20 1360 0 0 {name=l60 lab=a1}
C {lab_pin.sym} 20 1390 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 20 1360 0 1 {name=l62 lab=vss}
T {w=4u  output} -40 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1360 0 0 {name=M15 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1330 0 1 {name=l63 lab=vddr}
C {lab_pin.sym} 280 1360 0 0 {name=l64 lab=b1}
C {lab_pin.sym} 320 1390 0 1 {name=l65 lab=clkb}
C {lab_pin.sym} 320 1360 0 1 {name=l66 lab=vddr}
T {w=8u  output} 260 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1360 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1330 0 1 {name=l67 lab=clkb}
C {lab_pin.sym} 580 1360 0 0 {name=l68 lab=b1}
C {lab_pin.sym} 620 1390 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 620 1360 0 1 {name=l70 lab=vss}
T {w=4u  output} 560 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1360 0 0 {name=M17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1330 0 1 {name=l71 lab=vddr}
C {lab_pin.sym} 880 1360 0 0 {name=l72 lab=clk}
C {lab_pin.sym} 920 1390 0 1 {name=l73 lab=clkb}
C {lab_pin.sym} 920 1360 0 1 {name=l74 lab=vddr}
T {w=4u  half the output drive} 860 1420 0 0 0.2 0.2 {}
T {aligns clk and clkb edges} 860 1442 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l75 lab=clkb}
C {lab_pin.sym} -20 1700 0 0 {name=l76 lab=clk}
C {lab_pin.sym} 20 1730 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 20 1700 0 1 {name=l78 lab=vss}
T {w=2u  align} -40 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1700 0 0 {name=M19 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1670 0 1 {name=l79 lab=vddr}
C {lab_pin.sym} 280 1700 0 0 {name=l80 lab=clkb}
C {lab_pin.sym} 320 1730 0 1 {name=l81 lab=clk}
C {lab_pin.sym} 320 1700 0 1 {name=l82 lab=vddr}
T {w=4u  align} 260 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1700 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1670 0 1 {name=l83 lab=clk}
C {lab_pin.sym} 580 1700 0 0 {name=l84 lab=clkb}
C {lab_pin.sym} 620 1730 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 620 1700 0 1 {name=l86 lab=vss}
T {w=2u  align} 560 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1700 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1670 0 1 {name=l87 lab=clk}
C {lab_pin.sym} 880 1700 0 0 {name=l88 lab=rx_off}
C {lab_pin.sym} 920 1730 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 920 1700 0 1 {name=l90 lab=vss}
T {w=1u  clamps clk low while off} 860 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2040 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2010 0 1 {name=l91 lab=clkb}
C {lab_pin.sym} -20 2040 0 0 {name=l92 lab=rx_off}
C {lab_pin.sym} 20 2070 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 20 2040 0 1 {name=l94 lab=vss}
T {w=1u  clamps clkb low while off} -40 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2040 0 0 {name=M23 l=0.13u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2010 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 280 2040 0 0 {name=l96 lab=rx_off}
C {lab_pin.sym} 320 2070 0 1 {name=l97 lab=vddr}
C {lab_pin.sym} 320 2040 0 1 {name=l98 lab=vdd}
T {w=96u  header, 18 mV drop at ss 70C} 260 2100 0 0 0.2 0.2 {}
T {0.22 uA off at ff 70C} 260 2122 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2040 0 0 {name=M24 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2010 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 580 2040 0 0 {name=l100 lab=rx_on}
C {lab_pin.sym} 620 2070 0 1 {name=l101 lab=rx_off}
C {lab_pin.sym} 620 2040 0 1 {name=l102 lab=vdd}
T {w=0.75u  header gate from vdd} 560 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2040 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2010 0 1 {name=l103 lab=rx_off}
C {lab_pin.sym} 880 2040 0 0 {name=l104 lab=rx_on}
C {lab_pin.sym} 920 2070 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 920 2040 0 1 {name=l106 lab=vss}
T {w=0.5u} 860 2100 0 0 0.2 0.2 {}
