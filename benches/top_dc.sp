POT-RADIX whole converter from power-up, five DC inputs
.include $ROOT/spice/pot_radix_core.spice
.include $ROOT/spice/sar_logic_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/top_fixture.spice

* -0.70 -0.35 0.01 0.35 0.70 V differential, two conversions each, stepped early in clock 19
vinp vinp_source 0 pwl(0 0.25 44.6u 0.25 44.602u 0.425 84.6u 0.425 84.602u 0.605
+ 124.6u 0.605 124.602u 0.775 164.6u 0.775 164.602u 0.95)
vinn vinn_source 0 pwl(0 0.95 44.6u 0.95 44.602u 0.775 84.6u 0.775 84.602u 0.595
+ 124.6u 0.595 124.602u 0.425 164.6u 0.425 164.602u 0.25)

.save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
+ i(vdda) i(vrefs) i(vddd) v(vdda)
* keep reltol at 1e-4, at 1e-3 the run stops with "timestep too small"
.option reltol=1e-4
* start every node at 0 V, the state before the supplies ramp
* Cap the step at 20 ns: with 50 ns the run at ss_cold stops at a clock edge with
* "timestep too small" on the extracted array.
.tran 2n 206u 0 20n uic

.control
run
wrdata codes.txt v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)

* average power over conversions 2 to 9
meas tran supply_level find v(vdda) at=45u
meas tran vdda_current avg i(vdda) from=45.5u to=205.5u
meas tran vref_current avg i(vrefs) from=45.5u to=205.5u
meas tran vddd_current avg i(vddd) from=45.5u to=205.5u
let analog_uw = -(supply_level*vdda_current + 0.8*vref_current)*1e6
let logic_uw = -supply_level*vddd_current*1e6
let vdda_uw = -supply_level*vdda_current*1e6
let vref_uw = -0.8*vref_current*1e6
echo "vdda_uw = $&vdda_uw"
echo "vref_uw = $&vref_uw"
echo "power_uw = $&analog_uw"
echo "logic_supply_uw = $&logic_uw"
.endc
.end
