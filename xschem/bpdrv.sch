v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bottom-plate driver} -120 -160 0 0 0.4 0.4 {}
T {2 x minimum width: 236-unit half settles in about 3 tau at ss_cold, far inside 450 ns} 60 -40 0 0 0.2 0.2 {}
T {body on vref, the source: the well never sits above the source} 60 -20 0 0 0.2 0.2 {}
T {2 x minimum width: pulls a half to 0 in step with the PMOS} 60 80 0 0 0.2 0.2 {}
T {input swings to vddd, so the PMOS (source at vref) is off hard when in is high} -120 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -60 -120 0 0 {name=p1 lab=in}
C {opin.sym} 80 -120 0 0 {name=p2 lab=out}
C {iopin.sym} 160 -120 0 0 {name=p3 lab=vref}
C {iopin.sym} 240 -120 0 0 {name=p4 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vref}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vref}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=out}
C {lab_pin.sym} 20 70 0 0 {name=l6 lab=out}
C {lab_pin.sym} 20 100 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 130 0 0 {name=l8 lab=vss}
