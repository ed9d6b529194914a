bootswitch first sample after power-up, and a long reset, driven by the logic
.include $ROOT/spice/sar_logic_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies ramp from zero in 100 ns, the capacitors start empty
Vdda vdda 0 PWL(0 0 100n {vdd})
Vddd vddd 0 PWL(0 0 100n {vdd})
Vss vss 0 0

* clock through two kit inverters, rising at 0.5 us and every 1 us after
Vclk clk_in 0 PULSE(0 {vdd} 0.5u 2n 2n 498n 1u)
Xclk1 clk_mid clk_in vddd 0 sg13g2_inv_1
Xclk2 clk clk_mid vddd 0 sg13g2_inv_1

* Release reset between clock edges at 1.25 us, so the first track runs 3.5-10 us.
* Reset returns at 20.25 us and holds the switches in hold for 1 ms with the clock
* running, and the release at 1020.25 us starts a track at 1022.5 us. A deck cannot
* tell its corner, so the long reset runs at every corner, not at ff_hot alone.
Vreset reset_source 0 PWL(0 0 1.25u 0 1.252u {vdd} 20.25u {vdd} 20.252u 0 1020.25u 0 1020.252u {vdd})
Rreset reset_source rst_n 1k

* comparator output held low
Vcompare compare_source 0 0
Rcompare compare_source cmp 1k

* logic, as the core is driven
Xlogic clk rst_n cmp smp smp_b clk_pump clk_cmp
+ dnp1 dnp2 dnp3 dnp4 dnp5 dnp6 dnp7 dnp8 dnp9 dnp10 dnp11
+ dnn1 dnn2 dnn3 dnn4 dnn5 dnn6 dnn7 dnn8 dnn9 dnn10 dnn11
+ upp_b2 upp_b3 upp_b4 upp_b5 upp_b6 upp_b7 upp_b8 upp_b9 upp_b10 upp_b11
+ upn_b2 upn_b3 upn_b4 upn_b5 upn_b6 upn_b7 upn_b8 upn_b9 upn_b10 upn_b11
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw11
+ vddd vss sar_logic_cosim

* Hold full scale from the start, and step it 0.1 V inwards 0.2 us after each
* sample that is read, so a switch that stays closed shows the step as error.
Vsource_p source_p vss PWL(0 {vcm+0.4} 10.2u {vcm+0.4} 10.202u {vcm+0.3} 12u {vcm+0.3} 12.002u {vcm+0.4}
+ 1029.2u {vcm+0.4} 1029.202u {vcm+0.3})
Vsource_n source_n vss PWL(0 {vcm-0.4} 10.2u {vcm-0.4} 10.202u {vcm-0.3} 12u {vcm-0.3} 12.002u {vcm-0.4}
+ 1029.2u {vcm-0.4} 1029.202u {vcm-0.3})
Rsource_p source_p inp 1k
Rsource_n source_n inn 1k

* switches
Xp inp outp smp smp_b clk_pump vdda vss bootswitch
Xn inn outn smp smp_b clk_pump vdda vss bootswitch

* DAC top plates, wire and comparator input
XCdac_p outp vss cap_cmim w=1.5u l=1.5u m=1025
XCdac_n outn vss cap_cmim w=1.5u l=1.5u m=1025
Xwire_p outp vss cparasitic c=20f
Xwire_n outn vss cparasitic c=20f
Ccomparator_p outp vss 5f
Ccomparator_n outn vss 5f
Xwire_smp smp vss cparasitic c=10f
Xwire_smp_b smp_b vss cparasitic c=10f

.option method=gear reltol=1e-4
* start every node at 0 V, the state before the supplies ramp
.tran 1n 1032u 0 50n uic

.control
save v(inp) v(inn) v(outp) v(outn) v(smp) v(smp_b) v(vdda) v(vss)
save v(xp.gate) v(xp.bottom) v(xp.top) v(xp.pgate) v(xp.mid) v(xp.late) v(xp.kick) v(xp.kick_b)
save v(xn.gate) v(xn.bottom) v(xn.top) v(xn.pgate) v(xn.mid) v(xn.late) v(xn.kick) v(xn.kick_b)
run

* read the capacitor charge before the first track and the first sample
meas tran charged_p find v(xp.top) at=3.4u
meas tran bottom_p find v(xp.bottom) at=3.4u
let boot_charge_v = charged_p - bottom_p
meas tran first_in_p find v(inp) at=9.95u
meas tran first_in_n find v(inn) at=9.95u
meas tran first_out_p find v(outp) at=10.5u
meas tran first_out_n find v(outn) at=10.5u
let first_sample_error_mv = abs((first_out_p - first_out_n) - (first_in_p - first_in_n))*1e3

* read the sample after the long reset
meas tran reset_in_p find v(inp) at=1028.95u
meas tran reset_in_n find v(inn) at=1028.95u
meas tran reset_out_p find v(outp) at=1029.5u
meas tran reset_out_n find v(outn) at=1029.5u
let long_reset_error_mv = abs((reset_out_p - reset_out_n) - (reset_in_p - reset_in_n))*1e3

print boot_charge_v first_sample_error_mv long_reset_error_mv

* device stress and junctions of both switches, power-up and long reset together
source $ROOT/benches/bootswitch_stress.ctl
.endc
.end
