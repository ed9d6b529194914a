v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch with output SR latch} -300 -280 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=clk}
C {opin.sym} -200 -200 0 0 {name=p4 lab=outp}
C {opin.sym} -200 -170 0 0 {name=p5 lab=outn}
C {iopin.sym} -200 -140 0 0 {name=p6 lab=vdda}
C {iopin.sym} -200 -110 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=M1 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} -420 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -380 30 0 0 {name=l3 lab=clk_b}
C {lab_pin.sym} -380 0 0 0 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 150 0 0 {name=M2 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 120 0 0 {name=l5 lab=clk_b}
C {lab_pin.sym} -420 150 0 0 {name=l6 lab=clk}
C {lab_pin.sym} -380 180 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -380 150 0 0 {name=l8 lab=vss}
T {clock inverter: the tail and the resets need clk inverted} -460 210 0 0 0.2 0.2 {}
T {0.3 um each in two fingers: clk_b is charged from the latch supply every decision, so its drains are small, and the fingers face each other on the layout's axis} -460 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -200 0 0 {name=M3 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -230 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 130 -200 0 0 {name=l10 lab=clk_b}
C {lab_pin.sym} 170 -170 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 170 -200 0 0 {name=l12 lab=vdda}
T {tail switch: 0.6 um in two fingers, one each side of the layout's axis; it still resolves 0.1 LSB in 23 ns at ss_cold, and a wider one costs latch energy} 90 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M4 l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 20 30 0 0 {name=l15 lab=side_p}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M5 l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 320 30 0 0 {name=l19 lab=side_n}
C {lab_pin.sym} 320 0 0 0 {name=l20 lab=vdda}
T {PMOS input pair: it stays off until the preamplifier outputs fall, so the latch waits for the integration} -60 50 0 0 0.2 0.2 {}
T {one finger a side, sharing its drain with the cross pair and its source with the tail switch; 0.4 um keeps the side nodes and the preamplifier's load light} -60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=M6 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l21 lab=side_p}
C {lab_pin.sym} -20 150 0 0 {name=l22 lab=cross_n}
C {lab_pin.sym} 20 180 0 0 {name=l23 lab=cross_p}
C {lab_pin.sym} 20 150 0 0 {name=l24 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 150 0 0 {name=M7 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l25 lab=side_n}
C {lab_pin.sym} 280 150 0 0 {name=l26 lab=cross_p}
C {lab_pin.sym} 320 180 0 0 {name=l27 lab=cross_n}
C {lab_pin.sym} 320 150 0 0 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M8 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l29 lab=cross_p}
C {lab_pin.sym} -20 300 0 0 {name=l30 lab=cross_n}
C {lab_pin.sym} 20 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M9 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l33 lab=cross_n}
C {lab_pin.sym} 280 300 0 0 {name=l34 lab=cross_p}
C {lab_pin.sym} 320 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l36 lab=vss}
T {cross-coupled pairs: 0.3 um, their offset is divided by the preamplifier gain, and every drain and gate on a cross node adds to the energy of a decision} -60 350 0 0 0.2 0.2 {}
T {ng=2: one 0.15 um finger of each in each half of the layout, the two halves crossed so each pair shares one centroid} -60 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l37 lab=side_p}
C {lab_pin.sym} 580 0 0 0 {name=l38 lab=clk_b}
C {lab_pin.sym} 620 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l41 lab=side_n}
C {lab_pin.sym} 730 0 0 0 {name=l42 lab=clk_b}
C {lab_pin.sym} 770 30 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 770 0 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l45 lab=cross_p}
C {lab_pin.sym} 580 150 0 0 {name=l46 lab=clk_b}
C {lab_pin.sym} 620 180 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 150 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 150 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 120 0 0 {name=l49 lab=cross_n}
C {lab_pin.sym} 730 150 0 0 {name=l50 lab=clk_b}
C {lab_pin.sym} 770 180 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 770 150 0 0 {name=l52 lab=vss}
T {reset switches: minimum width, every internal node to vss while clk is low} 560 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l53 lab=vdda}
C {lab_pin.sym} 980 0 0 0 {name=l54 lab=cross_n}
C {lab_pin.sym} 1020 30 0 0 {name=l55 lab=nor_p}
C {lab_pin.sym} 1020 0 0 0 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 150 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=l57 lab=nor_p}
C {lab_pin.sym} 980 150 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 1020 180 0 0 {name=l59 lab=outp}
C {lab_pin.sym} 1020 150 0 0 {name=l60 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 0 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -30 0 0 {name=l61 lab=outp}
C {lab_pin.sym} 1130 0 0 0 {name=l62 lab=cross_n}
C {lab_pin.sym} 1170 30 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1170 0 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 150 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 120 0 0 {name=l65 lab=outp}
C {lab_pin.sym} 1130 150 0 0 {name=l66 lab=outn}
C {lab_pin.sym} 1170 180 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1170 150 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l69 lab=vdda}
C {lab_pin.sym} 1380 0 0 0 {name=l70 lab=cross_p}
C {lab_pin.sym} 1420 30 0 0 {name=l71 lab=nor_n}
C {lab_pin.sym} 1420 0 0 0 {name=l72 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 150 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 120 0 0 {name=l73 lab=nor_n}
C {lab_pin.sym} 1380 150 0 0 {name=l74 lab=outp}
C {lab_pin.sym} 1420 180 0 0 {name=l75 lab=outn}
C {lab_pin.sym} 1420 150 0 0 {name=l76 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 0 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 -30 0 0 {name=l77 lab=outn}
C {lab_pin.sym} 1530 0 0 0 {name=l78 lab=cross_p}
C {lab_pin.sym} 1570 30 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1570 0 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 150 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 120 0 0 {name=l81 lab=outn}
C {lab_pin.sym} 1530 150 0 0 {name=l82 lab=outp}
C {lab_pin.sym} 1570 180 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1570 150 0 0 {name=l84 lab=vss}
T {output SR latch of two NOR gates: it holds the decision while both cross nodes are reset low} 960 230 0 0 0.2 0.2 {}
T {minimum PMOS: they load the cross nodes and the outputs, both switched every decision, and only drive the port buffers} 960 250 0 0 0.2 0.2 {}
