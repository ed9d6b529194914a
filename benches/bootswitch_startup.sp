bootswitch first sample after power-up
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies ramp from zero in 100 ns, the capacitor starts empty
Vdda vdda 0 PWL(0 0 100n {vdd})
Vddd vddd 0 PWL(0 0 100n {vdd})
Vss vss 0 0

* hold for one whole clock after the ramp, then the first track 1.1-7.6 us
Vtrack track_in vss PWL(0 0 1.1u 0 1.102u {vdd} 7.6u {vdd} 7.602u 0)
Vtrack_b track_b_in vss PWL(0 0 100n {vdd} 1.1u {vdd} 1.102u 0 7.6u 0 7.602u {vdd})

* full-scale input, present from the start
Vsource_p source_p vss {vcm+0.4}
Vsource_n source_n vss {vcm-0.4}

* pump clock through a kit buffer, rising as each track starts
Vpump pump_in vss PULSE(0 {vdd} 0 2n 2n 498n 1u)
Xbuffer_pump clk_pump pump_in vddd vss sg13g2_buf_1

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
Xbuffer smp track_in vddd vss sg13g2_buf_2
Xbuffer_b smp_b track_b_in vddd vss sg13g2_buf_2
Rsource_p source_p inp 1k
Rsource_n source_n inn 1k

.option method=gear reltol=1e-4
* start every node at 0 V, the state before the supplies ramp
.tran 1n 9u 0 5n uic

.control
save v(inp) v(inn) v(outp) v(outn) v(smp) v(smp_b) v(vdda) v(vss)
save v(xp.gate) v(xp.bottom) v(xp.top) v(xp.pgate) v(xp.mid) v(xp.late)
save v(xn.gate) v(xn.bottom) v(xn.top) v(xn.pgate) v(xn.mid) v(xn.late)
run

* read the capacitor charge before the first track and the first sample
meas tran charged_p find v(xp.top) at=1.09u
meas tran bottom_p find v(xp.bottom) at=1.09u
let boot_charge_v = charged_p - bottom_p
meas tran first_in_p find v(inp) at=7.9u
meas tran first_in_n find v(inn) at=7.9u
meas tran first_out_p find v(outp) at=7.9u
meas tran first_out_n find v(outn) at=7.9u
let first_sample_error_mv = abs((first_out_p - first_out_n) - (first_in_p - first_in_n))*1e3

print boot_charge_v first_sample_error_mv

* device stress and junctions of both switches
source $ROOT/benches/bootswitch_stress.ctl
.endc
.end
