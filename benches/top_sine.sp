POT-RADIX whole converter, 32 coherent conversions of a sine
.include $ROOT/spice/pot_radix_core.spice
.include $ROOT/spice/sar_logic_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/top_fixture.spice

* 23.4375 kHz at -0.5 dBFS: 15 cycles in 32 conversions at 50 kS/s
vinp vinp_source 0 sin(0.6 0.37761 23.4375k 0 0 0)
vinn vinn_source 0 sin(0.6 -0.37761 23.4375k 0 0 0)

.save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
* keep reltol at 1e-4, at 1e-3 the run stops with "timestep too small"
.option reltol=1e-4
* start every node at 0 V, the state before the supplies ramp
.tran 2n 646u 0 50n uic

.control
run
wrdata codes.txt v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
.endc
.end
