* array built of rows: two rows of three units, a termination and a dummy row
.subckt unit_row plate bottom
XU1 plate bottom cap_cmim w=1.5e-6 l=1.5e-6 m=1
XU2 plate bottom cap_cmim w=1.5e-6 l=1.5e-6 m=1
XU3 plate bottom cap_cmim w=1.5e-6 l=1.5e-6 m=1
.ends unit_row

.subckt dac_array top bh[1] bt vss
Xrow1 top bh[1] unit_row
Xrow2 top bh[1] unit_row
XCt top bt cap_cmim w = 1.5e-6 l = 1.5e-6 m = 1
Xdummies vss vss unit_row
.ends dac_array
