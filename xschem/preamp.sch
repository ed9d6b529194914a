v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integrating preamplifier} -300 -280 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=clk}
C {opin.sym} -200 -200 0 0 {name=p4 lab=outp}
C {opin.sym} -200 -170 0 0 {name=p5 lab=outn}
C {iopin.sym} -200 -140 0 0 {name=p6 lab=vdda}
C {iopin.sym} -200 -110 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=outn}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=source}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
T {input pair: W L = 6 um2 sets its offset sigma near 2.3 mV} -60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M2 l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 320 230 0 0 {name=l7 lab=source}
C {lab_pin.sym} 320 200 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 400 0 0 {name=M3 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 370 0 0 {name=l9 lab=source}
C {lab_pin.sym} 130 400 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 170 430 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 170 400 0 0 {name=l12 lab=vss}
T {long tail: limits the pair current so that the pair stays near weak inversion at every corner} 90 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l13 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l15 lab=outn}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 320 30 0 0 {name=l19 lab=outp}
C {lab_pin.sym} 320 0 0 0 {name=l20 lab=vdda}
T {reset switches: small, to keep their charge injection and leakage low} -60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 100 0 0 {name=C1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 500 70 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 500 130 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 650 100 0 0 {name=C2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 650 70 0 0 {name=l23 lab=outp}
C {lab_pin.sym} 650 130 0 0 {name=l24 lab=vss}
T {integration capacitors: 38 fF a side (about 70 fF with the pair and the latch input) sets the integrated noise against the energy} 450 160 0 0 0.2 0.2 {}
