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
C {ipin.sym} -400 -340 0 0 {name=p7 lab=clk}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mswitch l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vin}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vout}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {smallest for Ron <= 300 ohm at ss_cold, longer L leaks more in this kit} -40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Minput l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vin}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=bottom}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {lifts the capacitor bottom to vin} 360 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mbottom l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=bottom}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=late}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {holds the bottom at vss through the track-start charge sharing} 760 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mcharge l=0.2u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=top}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=gate}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vdda}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=top}
T {carries most of the supply-ramp charge, still slow enough for the hold-start domain fall} 1160 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Mtop l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l17 lab=gate}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=pgate}
C {lab_pin.sym} 20 270 0 0 {name=l19 lab=top}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=top}
T {weaker than Mclamp, so the hold-start kick flips the latch} -40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=Mclamp l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l21 lab=gate}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=pgate}
C {lab_pin.sym} 420 330 0 0 {name=l23 lab=bottom}
C {lab_pin.sym} 420 300 0 0 {name=l24 lab=vss}
T {clamps the gate to the bottom, strong enough at vin 1.0 with body effect} 360 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=Mtop_off l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l25 lab=pgate}
C {lab_pin.sym} 780 300 0 0 {name=l26 lab=gate}
C {lab_pin.sym} 820 270 0 0 {name=l27 lab=top}
C {lab_pin.sym} 820 300 0 0 {name=l28 lab=top}
T {keeps pgate on the falling top in hold} 760 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=Mfollow l=0.3u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l29 lab=pgate}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=gate}
C {lab_pin.sym} 1220 330 0 0 {name=l31 lab=bottom}
C {lab_pin.sym} 1220 300 0 0 {name=l32 lab=vss}
T {holds pgate on the bottom in track, long so the hold-start kick outlasts it} 1160 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mkick l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l33 lab=bottom}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=smp_b}
C {lab_pin.sym} 20 570 0 0 {name=l35 lab=pgate}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=pgate}
T {pulls pgate to the clamped bottom at track start, own well on pgate} -40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Mguard l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l37 lab=gate}
C {lab_pin.sym} 380 600 0 0 {name=l38 lab=vdda}
C {lab_pin.sym} 420 630 0 0 {name=l39 lab=mid}
C {lab_pin.sym} 420 600 0 0 {name=l40 lab=vss}
T {shields Mdischarge from the boosted gate} 360 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=Mdischarge l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l41 lab=mid}
C {lab_pin.sym} 780 600 0 0 {name=l42 lab=late}
C {lab_pin.sym} 820 630 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l44 lab=vss}
T {hold keeper, minimum L leaks least} 760 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=Mlift l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l45 lab=mid}
C {lab_pin.sym} 1180 600 0 0 {name=l46 lab=smp_b}
C {lab_pin.sym} 1220 570 0 0 {name=l47 lab=vdda}
C {lab_pin.sym} 1220 600 0 0 {name=l48 lab=vdda}
T {parks mid at vdda in track} 1160 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=Mdelay_p l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l49 lab=late}
C {lab_pin.sym} -20 900 0 0 {name=l50 lab=smp}
C {lab_pin.sym} 20 870 0 0 {name=l51 lab=vdda}
C {lab_pin.sym} 20 900 0 0 {name=l52 lab=vdda}
T {slow rise of late, so the bottom falls after the clamp} -40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=Mdelay_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l53 lab=late}
C {lab_pin.sym} 380 900 0 0 {name=l54 lab=smp}
C {lab_pin.sym} 420 930 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=l56 lab=vss}
T {releases the bottom early in track, low hold leakage} 360 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=Cboot model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l57 lab=top}
C {lab_pin.sym} 0 1230 0 0 {name=l58 lab=bottom}
T {about ten times the gate-node load} -40 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=Ckick model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l59 lab=pgate}
C {lab_pin.sym} 400 1230 0 0 {name=l60 lab=kick}
T {kicks pgate by about 0.8 vdd} 360 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=Cdelay model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l61 lab=late}
C {lab_pin.sym} 800 1230 0 0 {name=l62 lab=vdda}
T {sets the late delay, to vdda so late follows the supply ramp} 760 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=Cmid model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l63 lab=mid}
C {lab_pin.sym} 1200 1230 0 0 {name=l64 lab=vss}
T {damps the smp_b kick on the floating mid} 1160 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=Mkick_p l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l65 lab=kick}
C {lab_pin.sym} -20 1500 0 0 {name=l66 lab=kick_b}
C {lab_pin.sym} 20 1470 0 0 {name=l67 lab=vdda}
C {lab_pin.sym} 20 1500 0 0 {name=l68 lab=vdda}
T {kicks Ckick in about 50 ps whatever edge the logic gives smp_b} -40 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=Mkick_n l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l69 lab=kick}
C {lab_pin.sym} 380 1500 0 0 {name=l70 lab=kick_b}
C {lab_pin.sym} 420 1530 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 420 1500 0 0 {name=l72 lab=vss}
T {pulls Ckick down slowly at track start, so pgate falls little below the bottom} 360 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=Mbuffer_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 0 {name=l73 lab=kick_b}
C {lab_pin.sym} 780 1500 0 0 {name=l74 lab=smp_b}
C {lab_pin.sym} 820 1470 0 0 {name=l75 lab=vdda}
C {lab_pin.sym} 820 1500 0 0 {name=l76 lab=vdda}
T {buffers smp_b, so the kick comes after Mkick is off} 760 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=Mbuffer_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l77 lab=kick_b}
C {lab_pin.sym} 1180 1500 0 0 {name=l78 lab=smp_b}
C {lab_pin.sym} 1220 1530 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1220 1500 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 1200 0 0 {name=Cbottom model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l81 lab=bottom}
C {lab_pin.sym} 1600 1230 0 0 {name=l82 lab=vss}
T {takes the kick's charge, so the bottom stays within vdd + 0.1 V at the hold edge} 1560 1130 0 0 0.2 0.2 {}
