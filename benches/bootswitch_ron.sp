bootswitch on-resistance in track
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies ramp from 0 V, hold until the track at 4 us
Vdda vdda 0 PWL(0 0 2u {vdd})
Vddd vddd 0 PWL(0 0 2u {vdd})
Vss vss 0 0

* sampling clock through the kit buffers, one track from 4 us
Vtrack track_in vss PWL(0 0 4u 0 4.002u {vdd})
Vtrack_b track_b_in vss PWL(0 0 2u {vdd} 4u {vdd} 4.002u 0)
Xbuffer smp track_in vddd vss sg13g2_buf_2
Xbuffer_b smp_b track_b_in vddd vss sg13g2_buf_2
Xwire_smp smp vss cparasitic c=10f
Xwire_smp_b smp_b vss cparasitic c=10f

* input staircase, vin 0.2 to 1.0 V on the p side and the reverse on the n side
Vsource_p source_p vss PWL(0 {vcm-0.4} 4.6u {vcm-0.4} 4.602u {vcm-0.3} 5.2u {vcm-0.3} 5.202u {vcm-0.2}
+ 5.8u {vcm-0.2} 5.802u {vcm-0.1} 6.4u {vcm-0.1} 6.402u {vcm} 7u {vcm} 7.002u {vcm+0.1}
+ 7.6u {vcm+0.1} 7.602u {vcm+0.2} 8.2u {vcm+0.2} 8.202u {vcm+0.3} 8.8u {vcm+0.3} 8.802u {vcm+0.4})
Vsource_n source_n vss PWL(0 {vcm+0.4} 4.6u {vcm+0.4} 4.602u {vcm+0.3} 5.2u {vcm+0.3} 5.202u {vcm+0.2}
+ 5.8u {vcm+0.2} 5.802u {vcm+0.1} 6.4u {vcm+0.1} 6.402u {vcm} 7u {vcm} 7.002u {vcm-0.1}
+ 7.6u {vcm-0.1} 7.602u {vcm-0.2} 8.2u {vcm-0.2} 8.202u {vcm-0.3} 8.8u {vcm-0.3} 8.802u {vcm-0.4})
Rsource_p source_p inp 1k
Rsource_n source_n inn 1k

* switches, clk held low since the cell leaves it unused
Xp inp outp smp smp_b vss vdda vss bootswitch
Xn inn outn smp smp_b vss vdda vss bootswitch

* DAC top plates, wire and comparator input
XCdac_p outp vss cap_cmim w=1.5u l=1.5u m=1025
XCdac_n outn vss cap_cmim w=1.5u l=1.5u m=1025
Xwire_p outp vss cparasitic c=20f
Xwire_n outn vss cparasitic c=20f
Ccomparator_p outp vss 5f
Ccomparator_n outn vss 5f

* Ron test current
Itest_p outp vss PULSE(0 10u 4.1u 2n 2n 5.3u 1)
Itest_n outn vss PULSE(0 10u 4.1u 2n 2n 5.3u 1)

.option method=gear reltol=1e-4 abstol=1e-11
.tran 1n 9.5u 0 5n uic

.control
save v(inp) v(inn) v(outp) v(outn)
run

* read Ron at the end of every step, both sides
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
  echo "step $&k: vin_p $&step_vin_p ron_p $&ron_p, vin_n $&step_vin_n ron_n $&ron_n"
  let ron_max_ohm = max(ron_max_ohm, max(ron_p, ron_n))
  let k = k + 1
end
print ron_max_ohm
.endc
.end
