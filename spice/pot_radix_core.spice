* POT-RADIX converter core

.subckt pot_radix_core vinp vinn smp smp_b clk_pump clk_cmp
+ dnp1 dnp2 dnp3 dnp4 dnp5 dnp6 dnp7 dnp8 dnp9 dnp10 dnp11
+ dnn1 dnn2 dnn3 dnn4 dnn5 dnn6 dnn7 dnn8 dnn9 dnn10 dnn11
+ upp_b2 upp_b3 upp_b4 upp_b5 upp_b6 upp_b7 upp_b8 upp_b9 upp_b10 upp_b11
+ upn_b2 upn_b3 upn_b4 upn_b5 upn_b6 upn_b7 upn_b8 upn_b9 upn_b10 upn_b11
+ cmp vdda vref vss

* sampling switches
xswp vinp topp smp smp_b clk_pump vdda vss bootswitch
xswn vinn topn smp smp_b clk_pump vdda vss bootswitch

* arrays, termination tied low
xarrp topp bhp11 bhp10 bhp9 bhp8 bhp7 bhp6 bhp5 bhp4 bhp3 bhp2 bhp1
+ blp11 blp10 blp9 blp8 blp7 blp6 blp5 blp4 blp3 blp2 vss vss dac_array
xarrn topn bhn11 bhn10 bhn9 bhn8 bhn7 bhn6 bhn5 bhn4 bhn3 bhn2 bhn1
+ bln11 bln10 bln9 bln8 bln7 bln6 bln5 bln4 bln3 bln2 vss vss dac_array

* high-half drivers, P side
xdhp1 dnp1 bhp1 vref vss bpdrv
xdhp2 dnp2 bhp2 vref vss bpdrv
xdhp3 dnp3 bhp3 vref vss bpdrv
xdhp4 dnp4 bhp4 vref vss bpdrv
xdhp5 dnp5 bhp5 vref vss bpdrv
xdhp6 dnp6 bhp6 vref vss bpdrv
xdhp7 dnp7 bhp7 vref vss bpdrv
xdhp8 dnp8 bhp8 vref vss bpdrv
xdhp9 dnp9 bhp9 vref vss bpdrv
xdhp10 dnp10 bhp10 vref vss bpdrv
xdhp11 dnp11 bhp11 vref vss bpdrv

* low-half drivers, P side
xdlp2 upp_b2 blp2 vref vss bpdrv
xdlp3 upp_b3 blp3 vref vss bpdrv
xdlp4 upp_b4 blp4 vref vss bpdrv
xdlp5 upp_b5 blp5 vref vss bpdrv
xdlp6 upp_b6 blp6 vref vss bpdrv
xdlp7 upp_b7 blp7 vref vss bpdrv
xdlp8 upp_b8 blp8 vref vss bpdrv
xdlp9 upp_b9 blp9 vref vss bpdrv
xdlp10 upp_b10 blp10 vref vss bpdrv
xdlp11 upp_b11 blp11 vref vss bpdrv

* high-half drivers, N side
xdhn1 dnn1 bhn1 vref vss bpdrv
xdhn2 dnn2 bhn2 vref vss bpdrv
xdhn3 dnn3 bhn3 vref vss bpdrv
xdhn4 dnn4 bhn4 vref vss bpdrv
xdhn5 dnn5 bhn5 vref vss bpdrv
xdhn6 dnn6 bhn6 vref vss bpdrv
xdhn7 dnn7 bhn7 vref vss bpdrv
xdhn8 dnn8 bhn8 vref vss bpdrv
xdhn9 dnn9 bhn9 vref vss bpdrv
xdhn10 dnn10 bhn10 vref vss bpdrv
xdhn11 dnn11 bhn11 vref vss bpdrv

* low-half drivers, N side
xdln2 upn_b2 bln2 vref vss bpdrv
xdln3 upn_b3 bln3 vref vss bpdrv
xdln4 upn_b4 bln4 vref vss bpdrv
xdln5 upn_b5 bln5 vref vss bpdrv
xdln6 upn_b6 bln6 vref vss bpdrv
xdln7 upn_b7 bln7 vref vss bpdrv
xdln8 upn_b8 bln8 vref vss bpdrv
xdln9 upn_b9 bln9 vref vss bpdrv
xdln10 upn_b10 bln10 vref vss bpdrv
xdln11 upn_b11 bln11 vref vss bpdrv

* comparator
xpre topp topn clk_cmp prep pren vdda vss preamp
xlat prep pren clk_cmp cmp cmp_b vdda vss latch

* estimated wire loads between the drawn leaves
* Each leaf brings its own extracted wiring. What stays is the routes between leaves:
* the comparator clock to both comparator leaves (5 fF), cmp to the logic's port (2 fF),
* the array's top port to the switch and the preamplifier, about 120 um of 2 um
* TopMetal2 at 0.07 fF/um (10 fF), and the preamplifier's outputs to the latch, about
* 25 um of 0.2 um Metal2 beside each other at 0.073 fF/um from the kit's Magic
* extraction rules (18.2 aF/um2 and 34.8 aF/um to the substrate), 2 fF a side.
xwclk clk_cmp vss cparasitic c=5f
xwcmp cmp vss cparasitic c=2f
xwtp topp vss cparasitic c=10f
xwtn topn vss cparasitic c=10f
xwpp prep vss cparasitic c=2f
xwpn pren vss cparasitic c=2f
.ends pot_radix_core
