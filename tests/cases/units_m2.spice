* array whose half is one instance with m=2
.subckt dac_array top bh[1] bt vss
XC1 top bh[1] cap_cmim w=1.5e-6 l=1.5e-6 m=1
XC2 top bh[1] cap_cmim w=1.5e-6
+ l=1.5e-6 m=2
XCt top bt cap_cmim w=1.5e-6 l=1.5e-6 m=1
.ends
