bootswitch sample after a 1 ms track
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies ramp from 0 V, hold until the track
Vdda vdda 0 PWL(0 0 2u {vdd})
Vddd vddd 0 PWL(0 0 2u {vdd})
Vss vss 0 0

* track 4-1003.5 us, opening on a falling clock edge
Vtrack track_in vss PWL(0 0 4u 0 4.002u {vdd} 1003.5u {vdd} 1003.502u 0)
Vtrack_b track_b_in vss PWL(0 0 2u {vdd} 4u {vdd} 4.002u 0 1003.5u 0 1003.502u {vdd})

* Step full scale 0.1 V inwards 6 us before the switch opens, and back 0.2 us
* after, so a switch that stays closed shows the step as error.
Vsource_p source_p vss PWL(0 {vcm+0.4} 997.5u {vcm+0.4} 997.502u {vcm+0.3} 1003.7u {vcm+0.3} 1003.702u {vcm+0.4})
Vsource_n source_n vss PWL(0 {vcm-0.4} 997.5u {vcm-0.4} 997.502u {vcm-0.3} 1003.7u {vcm-0.3} 1003.702u {vcm-0.4})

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
.tran 10n 1006u 0 100n uic

.control
save v(inp) v(inn) v(outp) v(outn) v(smp) v(smp_b) v(vdda) v(vss)
save v(xp.gate) v(xp.bottom) v(xp.top) v(xp.pgate) v(xp.mid) v(xp.late) v(xp.kick) v(xp.kick_b)
save v(xn.gate) v(xn.bottom) v(xn.top) v(xn.pgate) v(xn.mid) v(xn.late) v(xn.kick) v(xn.kick_b)
run

* read the boost at both ends of the track and the sample after it
meas tran early_gate_p find v(xp.gate) at=5u
meas tran early_in_p find v(inp) at=5u
meas tran late_gate_p find v(xp.gate) at=997u
meas tran late_in_p find v(inp) at=997u
let boost_start_v = early_gate_p - early_in_p
let boost_end_v = late_gate_p - late_in_p
meas tran long_in_p find v(inp) at=1003.45u
meas tran long_in_n find v(inn) at=1003.45u
meas tran long_out_p find v(outp) at=1004u
meas tran long_out_n find v(outn) at=1004u
let long_track_error_mv = abs((long_out_p - long_out_n) - (long_in_p - long_in_n))*1e3

print boost_start_v boost_end_v long_track_error_mv

* keep the track and the hold after it, from 3 us, after the supply ramp
* bootswitch_startup judges power-up, so the stress and junction figures here
* leave the supply ramp out.
let window_first = length(time) - mean(time ge 3u)*length(time)
let window_last = length(time) - 1
set window_first = "$&window_first"
set window_last = "$&window_last"
set ramp_plot = $curplot
setplot new
foreach node inp inn outp outn smp smp_b vdda vss xp.gate xp.bottom xp.top xp.pgate xp.mid xp.late xp.kick xp.kick_b
+ xn.gate xn.bottom xn.top xn.pgate xn.mid xn.late xn.kick xn.kick_b
  let {$node} = {$ramp_plot}.{$node}[$window_first,$window_last]
end

* device stress and junctions of both switches
source $ROOT/benches/bootswitch_stress.ctl
.endc
.end
