bootswitch track, hold, stress and energy
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies ramp from 0 V, hold until the first track
Vdda vdda 0 PWL(0 0 2u {vdd})
Vddd vddd 0 PWL(0 0 2u {vdd})
Vss vss 0 0

* sampling clock through the kit buffers, track 4-10.5 us, 24-30.5 us, 44-50.5 us
Vtrack track_in vss PULSE(0 {vdd} 4u 2n 2n 6.498u 20u)
Vtrack_b track_b_in vss PWL(0 0 2u {vdd} 4u {vdd} 4.002u 0 10.5u 0 10.502u {vdd}
+ 24u {vdd} 24.002u 0 30.5u 0 30.502u {vdd} 44u {vdd} 44.002u 0 50.5u 0 50.502u {vdd})
Xbuffer smp track_in vddd vss sg13g2_buf_2
Xbuffer_b smp_b track_b_in vddd vss sg13g2_buf_2
Xwire_smp smp vss cparasitic c=10f
Xwire_smp_b smp_b vss cparasitic c=10f

* input: Ron staircase in the first track, then full scale both ways, then zero
Vsource_p source_p vss PWL(0 {vcm-0.4} 4.6u {vcm-0.4} 4.602u {vcm-0.3} 5.2u {vcm-0.3} 5.202u {vcm-0.2}
+ 5.8u {vcm-0.2} 5.802u {vcm-0.1} 6.4u {vcm-0.1} 6.402u {vcm} 7u {vcm} 7.002u {vcm+0.1}
+ 7.6u {vcm+0.1} 7.602u {vcm+0.2} 8.2u {vcm+0.2} 8.202u {vcm+0.3} 8.8u {vcm+0.3} 8.802u {vcm+0.4}
+ 10.7u {vcm+0.4} 10.702u {vcm-0.4} 30.7u {vcm-0.4} 30.702u {vcm+0.4} 44.1u {vcm+0.4} 44.102u {vcm})
Vsource_n source_n vss PWL(0 {vcm+0.4} 4.6u {vcm+0.4} 4.602u {vcm+0.3} 5.2u {vcm+0.3} 5.202u {vcm+0.2}
+ 5.8u {vcm+0.2} 5.802u {vcm+0.1} 6.4u {vcm+0.1} 6.402u {vcm} 7u {vcm} 7.002u {vcm-0.1}
+ 7.6u {vcm-0.1} 7.602u {vcm-0.2} 8.2u {vcm-0.2} 8.202u {vcm-0.3} 8.8u {vcm-0.3} 8.802u {vcm-0.4}
+ 10.7u {vcm-0.4} 10.702u {vcm+0.4} 30.7u {vcm+0.4} 30.702u {vcm-0.4} 44.1u {vcm-0.4} 44.102u {vcm})
Rsource_p source_p inp 1k
Rsource_n source_n inn 1k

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

* Ron test current, off 1.1 us before the switch opens
Itest_p outp vss PULSE(0 10u 4.1u 2n 2n 5.3u 1)
Itest_n outn vss PULSE(0 10u 4.1u 2n 2n 5.3u 1)

* abstol at 1e-11 A, at the default the run at tt stops at a clock edge with "timestep too small"
.option method=gear reltol=1e-4 abstol=1e-11
* start every node at 0 V, the state before the supplies ramp
.tran 1n 64u 0 5n uic

.control
save v(inp) v(inn) v(outp) v(outn) v(smp) v(smp_b) v(vdda) v(vss) vdda#branch
save v(xp.gate) v(xp.bottom) v(xp.top) v(xp.pgate) v(xp.mid) v(xp.late) v(xp.kick) v(xp.kick_b)
save v(xn.gate) v(xn.bottom) v(xn.top) v(xn.pgate) v(xn.mid) v(xn.late) v(xn.kick) v(xn.kick_b)
run

* find Ron on the staircase, both sides
let ron_max_ohm = 0
let k = 0
while k < 9
  let when = 4.5u + 0.6u*k
  meas tran step_vin_p find v(inp) at=$&when
  meas tran step_vout_p find v(outp) at=$&when
  meas tran step_vin_n find v(inn) at=$&when
  meas tran step_vout_n find v(outn) at=$&when
  let ron_p = (step_vin_p - step_vout_p)/10u
  let ron_n = (step_vin_n - step_vout_n)/10u
  echo "staircase $&k: vin_p $&step_vin_p ron_p $&ron_p, vin_n $&step_vin_n ron_n $&ron_n"
  let ron_max_ohm = max(ron_max_ohm, max(ron_p, ron_n))
  let k = k + 1
end

* find the sampled error after each opening
let injection_max = 0
let k = 0
while k < 3
  let when = 10.65u + 20u*k
  meas tran sample_in_p find v(inp) at=$&when
  meas tran sample_in_n find v(inn) at=$&when
  meas tran sample_out_p find v(outp) at=$&when
  meas tran sample_out_n find v(outn) at=$&when
  let error = (sample_out_p - sample_out_n) - (sample_in_p - sample_in_n)
  echo "sample $&k: input $&sample_in_p $&sample_in_n error $&error V"
  let injection_max = max(injection_max, abs(error))
  let k = k + 1
end
let injection_lsb = injection_max/1.5625m

* find the droop over 13 us in the two full-scale holds
let droop_max = 0
let k = 0
while k < 2
  let start = 10.95u + 20u*k
  let stop = start + 13u
  meas tran hold_start_p find v(outp) at=$&start
  meas tran hold_start_n find v(outn) at=$&start
  meas tran hold_stop_p find v(outp) at=$&stop
  meas tran hold_stop_n find v(outn) at=$&stop
  let droop = (hold_stop_p - hold_stop_n) - (hold_start_p - hold_start_n)
  echo "hold $&k: droop $&droop V"
  let droop_max = max(droop_max, abs(droop))
  let k = k + 1
end
let droop_lsb = droop_max/1.5625m

* integrate the vdda power over the third conversion, both sides
let supply_power = -v(vdda)*vdda#branch
meas tran supply_energy integ supply_power from=44u to=64u
let energy_pj = supply_energy*1e12

print ron_max_ohm injection_lsb droop_lsb energy_pj

* keep track and hold from 3 us, after the supply ramp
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
