* array with too few units on its top plate, and one dummy
.subckt dac_array top bh[1] bt vss
XC1 top bh[1] cap_cmim w=1.5e-6 l=1.5e-6 m=1
XC2 top bh[1] cap_cmim w=1.5e-6 l=1.5e-6 m=1
XC3 top bh[1] cap_cmim w=1.5e-6 l=1.5e-6
XCt top bt cap_cmim w=1.5e-6 l=1.5e-6 m=1
XCdummy vss vss cap_cmim w=1.5e-6 l=1.5e-6 m=1
.ends
