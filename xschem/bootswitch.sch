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
C {ipin.sym} -400 -140 0 0 {name=p7 lab=clk}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 -60 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mswitch l=0.13u w=4.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vin}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vout}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {low end of the window that droop and Ron leave with the 1 kohm source} -40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Min l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vin}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=bottom}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {ties the bottom plate to vin while tracking} 360 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Minit l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vin}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=smp}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=bottom}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {takes the bottom plate off vss at track start, before the gate is up} 760 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mbottom l=6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=bottom}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=hold_late}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {L 6 um, so the plates fall slowly enough in hold for Mctl_top to bring ctl down with them; on hold_late, so it lets go only after Minit holds the plate} 1160 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Mtop l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=top}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=ctl}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=gate}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=top}
T {connects the top plate to the gate while tracking} -40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=Mclamp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l21 lab=gate}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=ctl}
C {lab_pin.sym} 420 330 0 0 {name=l23 lab=bottom}
C {lab_pin.sym} 420 300 0 0 {name=l24 lab=vss}
T {puts the gate on the bottom plate in hold, fast at vin 1.0 with body effect} 360 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=Mctl_top l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l25 lab=top}
C {lab_pin.sym} 780 300 0 0 {name=l26 lab=gate}
C {lab_pin.sym} 820 330 0 0 {name=l27 lab=ctl}
C {lab_pin.sym} 820 300 0 0 {name=l28 lab=top}
T {keeps ctl on the top plate in hold, and brings it down with the plates} 760 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=Mctl_bottom l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l29 lab=ctl}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=gate}
C {lab_pin.sym} 1220 330 0 0 {name=l31 lab=bottom}
C {lab_pin.sym} 1220 300 0 0 {name=l32 lab=vss}
T {keeps ctl on the bottom plate while tracking, weak so that the step at the hold edge wins over it} 1160 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mcharge l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=vdda}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=pump}
C {lab_pin.sym} 20 630 0 0 {name=l35 lab=top}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=vss}
T {charges the top plate to vdda in hold, its gate pumped to about 1.7 vdda} -40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Mprecharge l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l37 lab=vdda}
C {lab_pin.sym} 380 600 0 0 {name=l38 lab=pump_b}
C {lab_pin.sym} 420 630 0 0 {name=l39 lab=pump}
C {lab_pin.sym} 420 600 0 0 {name=l40 lab=vss}
T {holds the pump low level at vdda} 360 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=Mprecharge_b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l41 lab=vdda}
C {lab_pin.sym} 780 600 0 0 {name=l42 lab=pump}
C {lab_pin.sym} 820 630 0 0 {name=l43 lab=pump_b}
C {lab_pin.sym} 820 600 0 0 {name=l44 lab=vss}
T {holds the second pump node low level at vdda} 760 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=Mlate_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l45 lab=vdda}
C {lab_pin.sym} 1180 600 0 0 {name=l46 lab=smp_b}
C {lab_pin.sym} 1220 630 0 0 {name=l47 lab=smp_late}
C {lab_pin.sym} 1220 600 0 0 {name=l48 lab=vdda}
T {copy of smp on vdda, ahead of drive_b at track start} 1160 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=Mlate_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l49 lab=smp_late}
C {lab_pin.sym} -20 900 0 0 {name=l50 lab=smp_b}
C {lab_pin.sym} 20 930 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l52 lab=vss}
T {copy of smp on vdda for the pump NOR} -40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=Mclk_b_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l53 lab=vdda}
C {lab_pin.sym} 380 900 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 420 930 0 0 {name=l55 lab=clk_b}
C {lab_pin.sym} 420 900 0 0 {name=l56 lab=vdda}
T {first of three inverters, so drive_b moves two gates after smp_late} 360 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=Mclk_b_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l57 lab=clk_b}
C {lab_pin.sym} 780 900 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 820 930 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l60 lab=vss}
T {first of three inverters, so drive_b moves two gates after smp_late} 760 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=Mclk_bb_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l61 lab=vdda}
C {lab_pin.sym} 1180 900 0 0 {name=l62 lab=clk_b}
C {lab_pin.sym} 1220 930 0 0 {name=l63 lab=clk_bb}
C {lab_pin.sym} 1220 900 0 0 {name=l64 lab=vdda}
T {second inverter of the clock delay} 1160 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mclk_bb_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l65 lab=clk_bb}
C {lab_pin.sym} -20 1200 0 0 {name=l66 lab=clk_b}
C {lab_pin.sym} 20 1230 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l68 lab=vss}
T {second inverter of the clock delay} -40 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=Mdrive_b_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l69 lab=vdda}
C {lab_pin.sym} 380 1200 0 0 {name=l70 lab=clk_bb}
C {lab_pin.sym} 420 1230 0 0 {name=l71 lab=drive_b}
C {lab_pin.sym} 420 1200 0 0 {name=l72 lab=vdda}
T {strong, holds drive_b against pump_b through Cpump_b} 360 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=Mdrive_b_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l73 lab=drive_b}
C {lab_pin.sym} 780 1200 0 0 {name=l74 lab=clk_bb}
C {lab_pin.sym} 820 1230 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l76 lab=vss}
T {strong, holds drive_b against pump_b through Cpump_b} 760 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=Mdrive_p1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l77 lab=vdda}
C {lab_pin.sym} 1180 1200 0 0 {name=l78 lab=smp_late}
C {lab_pin.sym} 1220 1230 0 0 {name=l79 lab=drive_mid}
C {lab_pin.sym} 1220 1200 0 0 {name=l80 lab=vdda}
T {NOR of smp_late and drive_b, so the pump rises while the clock is high in hold} 1160 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=Mdrive_p2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l81 lab=drive_mid}
C {lab_pin.sym} -20 1500 0 0 {name=l82 lab=drive_b}
C {lab_pin.sym} 20 1530 0 0 {name=l83 lab=drive}
C {lab_pin.sym} 20 1500 0 0 {name=l84 lab=vdda}
T {NOR input nearest drive, falls after smp_late has risen at track start} -40 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=Mdrive_n1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l85 lab=drive}
C {lab_pin.sym} 380 1500 0 0 {name=l86 lab=smp_late}
C {lab_pin.sym} 420 1530 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 420 1500 0 0 {name=l88 lab=vss}
T {holds the pump low in track} 360 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=Mdrive_n2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l89 lab=drive}
C {lab_pin.sym} 780 1500 0 0 {name=l90 lab=drive_b}
C {lab_pin.sym} 820 1530 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 820 1500 0 0 {name=l92 lab=vss}
T {drops the pump as the clock falls} 760 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=Cboot model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l93 lab=top}
C {lab_pin.sym} 0 1830 0 0 {name=l94 lab=bottom}
T {about 30 times the gate node, so the boost stays within 2 % of vdda} -40 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1800 0 0 {name=Cstep model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1770 0 0 {name=l95 lab=ctl}
C {lab_pin.sym} 400 1830 0 0 {name=l96 lab=hold_late}
T {with Cfollow steps ctl by about 0.75 vdda, enough to turn Mclamp on at vin 1.0 and ss_cold, short of the boost} 360 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1800 0 0 {name=Cpump model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l97 lab=pump}
C {lab_pin.sym} 800 1830 0 0 {name=l98 lab=drive}
T {lifts pump by about 0.7 vdda, enough to take the top plate to vdda} 760 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=Cpump_b model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 0 {name=l99 lab=pump_b}
C {lab_pin.sym} 1200 1830 0 0 {name=l100 lab=drive_b}
T {lifts pump_b by about 0.7 vdda, so Mprecharge passes vdda} 1160 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=Mslow_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l101 lab=vdda}
C {lab_pin.sym} -20 2100 0 0 {name=l102 lab=smp_late}
C {lab_pin.sym} 20 2130 0 0 {name=l103 lab=hold_slow}
C {lab_pin.sym} 20 2100 0 0 {name=l104 lab=vdda}
T {first stage of the track-start delay, fast at the hold edge} -40 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=Mslow_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2070 0 0 {name=l105 lab=hold_slow}
C {lab_pin.sym} 380 2100 0 0 {name=l106 lab=smp_late}
C {lab_pin.sym} 420 2130 0 0 {name=l107 lab=slow_tail}
C {lab_pin.sym} 420 2100 0 0 {name=l108 lab=vss}
T {first stage of the track-start delay} 360 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=Mstarve l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2070 0 0 {name=l109 lab=slow_tail}
C {lab_pin.sym} 780 2100 0 0 {name=l110 lab=vdda}
C {lab_pin.sym} 820 2130 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 820 2100 0 0 {name=l112 lab=vss}
T {starves the fall of hold_slow, so hold_late falls 0.7 ns after smp rises at tt (0.3 ns at the hold edge)} 760 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2100 0 0 {name=Mtrack_late_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l113 lab=vdda}
C {lab_pin.sym} 1180 2100 0 0 {name=l114 lab=hold_slow}
C {lab_pin.sym} 1220 2130 0 0 {name=l115 lab=track_late}
C {lab_pin.sym} 1220 2100 0 0 {name=l116 lab=vdda}
T {squares the slow edge, and holds track_late against the kick through Ccomp} 1160 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=Mtrack_late_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l117 lab=track_late}
C {lab_pin.sym} -20 2400 0 0 {name=l118 lab=hold_slow}
C {lab_pin.sym} 20 2430 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l120 lab=vss}
T {squares the slow edge, and holds track_late against the kick through Ccomp} -40 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=Mhold_late_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l121 lab=vdda}
C {lab_pin.sym} 380 2400 0 0 {name=l122 lab=track_late}
C {lab_pin.sym} 420 2430 0 0 {name=l123 lab=hold_late}
C {lab_pin.sym} 420 2400 0 0 {name=l124 lab=vdda}
T {2 um, holds hold_late near vdda while the plates and ctl rise before the step} 360 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=Mhold_late_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l125 lab=hold_late}
C {lab_pin.sym} 780 2400 0 0 {name=l126 lab=track_late}
C {lab_pin.sym} 820 2430 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 820 2400 0 0 {name=l128 lab=vss}
T {drives Cstep and Mbottom, so the step at track start is sharp} 760 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2700 0 0 {name=Cfollow model=cap_cmim w=3.3u l=3.3u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2670 0 0 {name=l129 lab=ctl}
C {lab_pin.sym} 0 2730 0 0 {name=l130 lab=bottom}
T {carries ctl with the plates when the input jumps as the switch closes, so Mtop stays within vdd + 0.1 V} -40 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 2700 0 0 {name=Ccomp model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 400 2670 0 0 {name=l131 lab=bottom}
C {lab_pin.sym} 400 2730 0 0 {name=l132 lab=track_late}
T {cancels the step that reaches the bottom plate through Cstep and Cfollow, which lifted the gate at the hold edge} 360 2630 0 0 0.2 0.2 {}
