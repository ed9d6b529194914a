* Comparator offset, slow ramp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* comparator clock from a kit inverter with its wire, as in the core
* The pulse drives the gate directly, a series resistor there stopped runs at clock edges.
vclock clock_in 0 pulse({vdd} 0 0 2n 2n 498n 1u)
xdriver clk_cmp clock_in vddd 0 sg13g2_inv_1
xwire_clk clk_cmp 0 cparasitic c=5f

* differential ramp in volts, one decision a microsecond
* The slope is 0.75 mV a decision within 6 mV of zero and steeper outside, so
* that the run stays short and still reaches an offset of 250 mV.
vramp ramp 0 pwl(0 -0.25 2u -0.25 8u -0.02 15u -0.006 31u 0.006 38u 0.02 44u 0.25)
bsourcep source_p 0 v = {vcm} + v(ramp) / 2
bsourcen source_n 0 v = {vcm} - v(ramp) / 2

* source impedance and top-plate capacitance
rsourcep source_p topp 1k
rsourcen source_n topn 1k
xtopp topp 0 cap_cmim w=49.7u l=49.7u
xtopn topn 0 cap_cmim w=49.7u l=49.7u

* comparator and its load
xpreamp topp topn clk_cmp prep pren vdda 0 preamp
xlatch prep pren clk_cmp outp outn vdda 0 latch
* preamplifier-to-latch route, as in the core
xwire_prep prep 0 cparasitic c=2f
xwire_pren pren 0 cparasitic c=2f
xloadp outp 0 cap_cmim w=1.8u l=1.8u
xloadn outn 0 cap_cmim w=1.8u l=1.8u

* decision window, 200 to 480 ns after each rising edge of clk_cmp
vwindow window 0 pulse(0 1 200n 1n 1n 278n 1u)

* Set chgtol low so that a step cannot jump a latch node of a few fF. Keep
* reltol at 1e-4: at the default some runs stopped with a timestep too small
* at a clock edge.
.option method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-11
* TMAX of 5 ns: with longer steps a clock edge or a regeneration could stop the run with a timestep too small
.tran 1n 44.6u 0 5n

.control
run

* count the high decisions of cycles 3 to 43, sampled in each window
* A count rather than the first rising edge, because a numerical glitch of the
* output latch before the decision would otherwise be taken for the flip.
let high = v(outp) * v(window) / v(vdda)
meas tran high_area integ high from=3u to=44u
meas tran window_area integ v(window) from=3u to=44u
let high_count = floor(41 * high_area / window_area + 0.5)

* average the ramp at the first high decision and the one before it
let first_high = (44 - high_count) * 1u + 20n
let last_low = first_high - 1u
meas tran ramp_high find v(ramp) at=$&first_high
meas tran ramp_low find v(ramp) at=$&last_low
let offset = 1000 * (ramp_high + ramp_low) / 2
echo "offset_mv = $&offset"
.endc
.end
