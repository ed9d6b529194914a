* SAR logic co-simulation

.subckt sar_logic_cosim
+ clk rst_n cmp smp smp_b clk_pump clk_cmp dnp1 dnp2
+ dnp3 dnp4 dnp5 dnp6 dnp7 dnp8 dnp9 dnp10
+ dnp11 dnn1 dnn2 dnn3 dnn4 dnn5 dnn6 dnn7
+ dnn8 dnn9 dnn10 dnn11 upp_b2 upp_b3 upp_b4 upp_b5
+ upp_b6 upp_b7 upp_b8 upp_b9 upp_b10 upp_b11 upn_b2 upn_b3
+ upn_b4 upn_b5 upn_b6 upn_b7 upn_b8 upn_b9 upn_b10 upn_b11
+ code0 code1 code2 code3 code4 code5 code6 code7
+ code8 code9 done raw0 raw1 raw2 raw3 raw4
+ raw5 raw6 raw7 raw8 raw9 raw10 raw11 vddd
+ vss

* Sense the inputs at half supply
* A single threshold keeps the digital inputs from passing through unknown, which the
* Verilog side would take as an extra clock edge.
asense [%vd(clk vss) %vd(rst_n vss) %vd(cmp vss)] [clk_d rst_n_d cmp_d] sar_sense
.model sar_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Run the logic in Icarus Verilog
* signoff replaces $ROOT here too and links the compiled file into the run folder.
alogic [clk_d rst_n_d cmp_d]
+ [smp_d smp_b_d clk_cmp_d dnp1_d dnp2_d dnp3_d dnp4_d dnp5_d
+ dnp6_d dnp7_d dnp8_d dnp9_d dnp10_d dnp11_d dnn1_d dnn2_d
+ dnn3_d dnn4_d dnn5_d dnn6_d dnn7_d dnn8_d dnn9_d dnn10_d
+ dnn11_d upp_b2_d upp_b3_d upp_b4_d upp_b5_d upp_b6_d upp_b7_d upp_b8_d
+ upp_b9_d upp_b10_d upp_b11_d upn_b2_d upn_b3_d upn_b4_d upn_b5_d upn_b6_d
+ upn_b7_d upn_b8_d upn_b9_d upn_b10_d upn_b11_d code0_d code1_d code2_d
+ code3_d code4_d code5_d code6_d code7_d code8_d code9_d done_d
+ raw0_d raw1_d raw2_d raw3_d raw4_d raw5_d raw6_d raw7_d
+ raw8_d raw9_d raw10_d raw11_d]
+ sar_logic_vvp
.model sar_logic_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cosim.vvp"] delay=10p

* Drive the outputs
* The bridge and d_cosim delays are 10 ps instead of the 1 ns default, so the kit inverters and the
* bench edges set the timing and clk_cmp stays aligned to clk.
.model sar_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=10p t_fall=10p
adrive_smp [smp_d] [smp_a] sar_drive
adrive_smp_b [smp_b_d] [smp_b_a] sar_drive
adrive_clk_cmp [clk_cmp_d] [clk_cmp_a] sar_drive
adrive_dnp1 [dnp1_d] [dnp1_a] sar_drive
adrive_dnp2 [dnp2_d] [dnp2_a] sar_drive
adrive_dnp3 [dnp3_d] [dnp3_a] sar_drive
adrive_dnp4 [dnp4_d] [dnp4_a] sar_drive
adrive_dnp5 [dnp5_d] [dnp5_a] sar_drive
adrive_dnp6 [dnp6_d] [dnp6_a] sar_drive
adrive_dnp7 [dnp7_d] [dnp7_a] sar_drive
adrive_dnp8 [dnp8_d] [dnp8_a] sar_drive
adrive_dnp9 [dnp9_d] [dnp9_a] sar_drive
adrive_dnp10 [dnp10_d] [dnp10_a] sar_drive
adrive_dnp11 [dnp11_d] [dnp11_a] sar_drive
adrive_dnn1 [dnn1_d] [dnn1_a] sar_drive
adrive_dnn2 [dnn2_d] [dnn2_a] sar_drive
adrive_dnn3 [dnn3_d] [dnn3_a] sar_drive
adrive_dnn4 [dnn4_d] [dnn4_a] sar_drive
adrive_dnn5 [dnn5_d] [dnn5_a] sar_drive
adrive_dnn6 [dnn6_d] [dnn6_a] sar_drive
adrive_dnn7 [dnn7_d] [dnn7_a] sar_drive
adrive_dnn8 [dnn8_d] [dnn8_a] sar_drive
adrive_dnn9 [dnn9_d] [dnn9_a] sar_drive
adrive_dnn10 [dnn10_d] [dnn10_a] sar_drive
adrive_dnn11 [dnn11_d] [dnn11_a] sar_drive
adrive_upp_b2 [upp_b2_d] [upp_b2_a] sar_drive
adrive_upp_b3 [upp_b3_d] [upp_b3_a] sar_drive
adrive_upp_b4 [upp_b4_d] [upp_b4_a] sar_drive
adrive_upp_b5 [upp_b5_d] [upp_b5_a] sar_drive
adrive_upp_b6 [upp_b6_d] [upp_b6_a] sar_drive
adrive_upp_b7 [upp_b7_d] [upp_b7_a] sar_drive
adrive_upp_b8 [upp_b8_d] [upp_b8_a] sar_drive
adrive_upp_b9 [upp_b9_d] [upp_b9_a] sar_drive
adrive_upp_b10 [upp_b10_d] [upp_b10_a] sar_drive
adrive_upp_b11 [upp_b11_d] [upp_b11_a] sar_drive
adrive_upn_b2 [upn_b2_d] [upn_b2_a] sar_drive
adrive_upn_b3 [upn_b3_d] [upn_b3_a] sar_drive
adrive_upn_b4 [upn_b4_d] [upn_b4_a] sar_drive
adrive_upn_b5 [upn_b5_d] [upn_b5_a] sar_drive
adrive_upn_b6 [upn_b6_d] [upn_b6_a] sar_drive
adrive_upn_b7 [upn_b7_d] [upn_b7_a] sar_drive
adrive_upn_b8 [upn_b8_d] [upn_b8_a] sar_drive
adrive_upn_b9 [upn_b9_d] [upn_b9_a] sar_drive
adrive_upn_b10 [upn_b10_d] [upn_b10_a] sar_drive
adrive_upn_b11 [upn_b11_d] [upn_b11_a] sar_drive
adrive_code0 [code0_d] [code0] sar_drive
adrive_code1 [code1_d] [code1] sar_drive
adrive_code2 [code2_d] [code2] sar_drive
adrive_code3 [code3_d] [code3] sar_drive
adrive_code4 [code4_d] [code4] sar_drive
adrive_code5 [code5_d] [code5] sar_drive
adrive_code6 [code6_d] [code6] sar_drive
adrive_code7 [code7_d] [code7] sar_drive
adrive_code8 [code8_d] [code8] sar_drive
adrive_code9 [code9_d] [code9] sar_drive
adrive_done [done_d] [done] sar_drive
adrive_raw0 [raw0_d] [raw0] sar_drive
adrive_raw1 [raw1_d] [raw1] sar_drive
adrive_raw2 [raw2_d] [raw2] sar_drive
adrive_raw3 [raw3_d] [raw3] sar_drive
adrive_raw4 [raw4_d] [raw4] sar_drive
adrive_raw5 [raw5_d] [raw5] sar_drive
adrive_raw6 [raw6_d] [raw6] sar_drive
adrive_raw7 [raw7_d] [raw7] sar_drive
adrive_raw8 [raw8_d] [raw8] sar_drive
adrive_raw9 [raw9_d] [raw9] sar_drive
adrive_raw10 [raw10_d] [raw10] sar_drive
adrive_raw11 [raw11_d] [raw11] sar_drive

* Drive the core from kit inverters on vddd
* The wrapper hands these bits over inverted, so each inverter restores the logic's level.
* An inverter costs half the transistors of a buffer, which the long converter runs need.
xinv_smp smp smp_a vddd vss sg13g2_inv_1
xinv_smp_b smp_b smp_b_a vddd vss sg13g2_inv_1
xinv_clk_cmp clk_cmp clk_cmp_a vddd vss sg13g2_inv_1
xinv_dnp1 dnp1 dnp1_a vddd vss sg13g2_inv_1
xinv_dnp2 dnp2 dnp2_a vddd vss sg13g2_inv_1
xinv_dnp3 dnp3 dnp3_a vddd vss sg13g2_inv_1
xinv_dnp4 dnp4 dnp4_a vddd vss sg13g2_inv_1
xinv_dnp5 dnp5 dnp5_a vddd vss sg13g2_inv_1
xinv_dnp6 dnp6 dnp6_a vddd vss sg13g2_inv_1
xinv_dnp7 dnp7 dnp7_a vddd vss sg13g2_inv_1
xinv_dnp8 dnp8 dnp8_a vddd vss sg13g2_inv_1
xinv_dnp9 dnp9 dnp9_a vddd vss sg13g2_inv_1
xinv_dnp10 dnp10 dnp10_a vddd vss sg13g2_inv_1
xinv_dnp11 dnp11 dnp11_a vddd vss sg13g2_inv_1
xinv_dnn1 dnn1 dnn1_a vddd vss sg13g2_inv_1
xinv_dnn2 dnn2 dnn2_a vddd vss sg13g2_inv_1
xinv_dnn3 dnn3 dnn3_a vddd vss sg13g2_inv_1
xinv_dnn4 dnn4 dnn4_a vddd vss sg13g2_inv_1
xinv_dnn5 dnn5 dnn5_a vddd vss sg13g2_inv_1
xinv_dnn6 dnn6 dnn6_a vddd vss sg13g2_inv_1
xinv_dnn7 dnn7 dnn7_a vddd vss sg13g2_inv_1
xinv_dnn8 dnn8 dnn8_a vddd vss sg13g2_inv_1
xinv_dnn9 dnn9 dnn9_a vddd vss sg13g2_inv_1
xinv_dnn10 dnn10 dnn10_a vddd vss sg13g2_inv_1
xinv_dnn11 dnn11 dnn11_a vddd vss sg13g2_inv_1
xinv_upp_b2 upp_b2 upp_b2_a vddd vss sg13g2_inv_1
xinv_upp_b3 upp_b3 upp_b3_a vddd vss sg13g2_inv_1
xinv_upp_b4 upp_b4 upp_b4_a vddd vss sg13g2_inv_1
xinv_upp_b5 upp_b5 upp_b5_a vddd vss sg13g2_inv_1
xinv_upp_b6 upp_b6 upp_b6_a vddd vss sg13g2_inv_1
xinv_upp_b7 upp_b7 upp_b7_a vddd vss sg13g2_inv_1
xinv_upp_b8 upp_b8 upp_b8_a vddd vss sg13g2_inv_1
xinv_upp_b9 upp_b9 upp_b9_a vddd vss sg13g2_inv_1
xinv_upp_b10 upp_b10 upp_b10_a vddd vss sg13g2_inv_1
xinv_upp_b11 upp_b11 upp_b11_a vddd vss sg13g2_inv_1
xinv_upn_b2 upn_b2 upn_b2_a vddd vss sg13g2_inv_1
xinv_upn_b3 upn_b3 upn_b3_a vddd vss sg13g2_inv_1
xinv_upn_b4 upn_b4 upn_b4_a vddd vss sg13g2_inv_1
xinv_upn_b5 upn_b5 upn_b5_a vddd vss sg13g2_inv_1
xinv_upn_b6 upn_b6 upn_b6_a vddd vss sg13g2_inv_1
xinv_upn_b7 upn_b7 upn_b7_a vddd vss sg13g2_inv_1
xinv_upn_b8 upn_b8 upn_b8_a vddd vss sg13g2_inv_1
xinv_upn_b9 upn_b9 upn_b9_a vddd vss sg13g2_inv_1
xinv_upn_b10 upn_b10 upn_b10_a vddd vss sg13g2_inv_1
xinv_upn_b11 upn_b11 upn_b11_a vddd vss sg13g2_inv_1

* Drive the switches' pump clock from a kit buffer on vddd
* The pump must run while rst_n holds the logic, so it takes the clock itself and
* not a signal that the logic gates.
xbuf_clk_pump clk_pump clk vddd vss sg13g2_buf_1

* Load the comparator output as the routed logic does
* The flow buffers the cmp port with a kit buf_1 and has routed 2 to 4.7 fF of
* wire to it (logic_flow), so the buffer and the larger wire hang here and the
* latch drives a real gate. The buffer's output goes nowhere.
xload_cmp cmp_buffered cmp vddd vss sg13g2_buf_1
xwire_cmp cmp vss cparasitic c=4.7f
.ends sar_logic_cosim
