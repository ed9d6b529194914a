* POT-RADIX whole-converter fixture

* supplies ramp from 0 at power-up
vdda vdda 0 pwl(0 0 2u {vdd})
vddd vddd 0 pwl(0 0 2u {vdd})
vrefs vref_source 0 pwl(0 0 2u {vref})
rref vref_source vref 100

* clock through two kit inverters
* The pulse drives the first gate directly. A series resistor into that gate made a
* node of femtoseconds that stopped runs at clock edges.
vclk clk_in 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
xclk1 clk_mid clk_in vddd 0 sg13g2_inv_1
xclk2 clk clk_mid vddd 0 sg13g2_inv_1

* reset released between clock edges
vrst rst_source 0 pwl(0 0 3u 0 3.002u {vdd})
rrst rst_source rst_n 1k

* logic
xlogic clk rst_n cmp smp smp_b clk_pump clk_cmp
+ dnp1 dnp2 dnp3 dnp4 dnp5 dnp6 dnp7 dnp8 dnp9 dnp10 dnp11
+ dnn1 dnn2 dnn3 dnn4 dnn5 dnn6 dnn7 dnn8 dnn9 dnn10 dnn11
+ upp_b2 upp_b3 upp_b4 upp_b5 upp_b6 upp_b7 upp_b8 upp_b9 upp_b10 upp_b11
+ upn_b2 upn_b3 upn_b4 upn_b5 upn_b6 upn_b7 upn_b8 upn_b9 upn_b10 upn_b11
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw11
+ vddd 0 sar_logic_cosim

* core
xcore vinp vinn smp smp_b clk_pump clk_cmp
+ dnp1 dnp2 dnp3 dnp4 dnp5 dnp6 dnp7 dnp8 dnp9 dnp10 dnp11
+ dnn1 dnn2 dnn3 dnn4 dnn5 dnn6 dnn7 dnn8 dnn9 dnn10 dnn11
+ upp_b2 upp_b3 upp_b4 upp_b5 upp_b6 upp_b7 upp_b8 upp_b9 upp_b10 upp_b11
+ upn_b2 upn_b3 upn_b4 upn_b5 upn_b6 upn_b7 upn_b8 upn_b9 upn_b10 upn_b11
+ cmp vdda vref 0 pot_radix_core

* input source impedance
rinp vinp_source vinp 1k
rinn vinn_source vinn 1k
