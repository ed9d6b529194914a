v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=vin}
C {opin.sym} -400 -260 0 0 {name=p2 lab=vout}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=smp}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=smp_b}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mswitch l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vin}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vout}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {smallest for Ron <= 300 ohm at ss_cold, cuts injection and droop} -40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Minput l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vin}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=bottom}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {lifts the capacitor bottom to vin} 160 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mbottom l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=bottom}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=smp_b}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {grounds the capacitor bottom in hold} 360 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mcharge l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=vdda}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=gate}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=top}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=top}
T {charges the empty capacitor in one hold} 560 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Mtop l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=top}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=pgate}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=gate}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=top}
T {modest, so vin can follow the gate charge} -40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=Mtop_off l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l21 lab=top}
C {lab_pin.sym} 180 300 0 0 {name=l22 lab=gate}
C {lab_pin.sym} 220 330 0 0 {name=l23 lab=pgate}
C {lab_pin.sym} 220 300 0 0 {name=l24 lab=top}
T {weak, so Mkick wins at track start} 160 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=Mkick l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l25 lab=pgate}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=smp}
C {lab_pin.sym} 420 330 0 0 {name=l27 lab=bottom}
C {lab_pin.sym} 420 300 0 0 {name=l28 lab=vss}
T {starts Mtop at track start} 360 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=Mfollow l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l29 lab=pgate}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=gate}
C {lab_pin.sym} 620 330 0 0 {name=l31 lab=bottom}
C {lab_pin.sym} 620 300 0 0 {name=l32 lab=vss}
T {holds pgate at vin, limits Mtop Vgs} 560 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=Mguard l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l37 lab=gate}
C {lab_pin.sym} 180 600 0 0 {name=l38 lab=vdda}
C {lab_pin.sym} 220 630 0 0 {name=l39 lab=mid}
C {lab_pin.sym} 220 600 0 0 {name=l40 lab=vss}
T {hold keeper, shields Mdischarge} 160 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Mdischarge l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l41 lab=mid}
C {lab_pin.sym} 380 600 0 0 {name=l42 lab=smp_b}
C {lab_pin.sym} 420 630 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l44 lab=vss}
T {opens the switch on smp_b} 360 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=Mlift l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l45 lab=vdda}
C {lab_pin.sym} 580 600 0 0 {name=l46 lab=smp_b}
C {lab_pin.sym} 620 630 0 0 {name=l47 lab=mid}
C {lab_pin.sym} 620 600 0 0 {name=l48 lab=vdda}
T {parks mid at vdda in track} 560 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=Cboot model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l49 lab=top}
C {lab_pin.sym} 0 930 0 0 {name=l50 lab=bottom}
T {about ten times the gate-node load} -40 830 0 0 0.2 0.2 {}
