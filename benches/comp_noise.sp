* Comparator input-referred noise, estimate from .noise
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The estimate has three steps. A clocked comparator gives the integration time
* (clk_cmp rising to the first latch node at 0.2 V), the integration gain and the
* charge that the reset puts back on the integration nodes. A second preamplifier,
* clock held high and outputs held at the mid-integration level through inductors,
* gives the input-referred density, which is integrated over the noise bandwidth
* 1/(2 T) of an integrator of duration T. The inductors carry the same share of
* signal and noise, so the input-referred density does not depend on their value. The reset noise 2kT/C of the outputs is
* referred to the input by the integration gain and added. The latch's own noise,
* divided by that gain, is not included.

* supplies, one for the preamplifier to see its charge
vdda vdda 0 {vdd}
vpre vdda_pre 0 {vdd}
vddd vddd 0 {vdd}
bkelvin kelvin 0 v = temper + 273.15

* clocked comparator, 1 mV differential input
* The pulse drives the gate directly, a series resistor there stopped runs at clock edges.
vclock clock_in 0 pulse({vdd} 0 0 2n 2n 498n 1u)
xdriver clk_cmp clock_in vddd 0 sg13g2_inv_1
xwire_clk clk_cmp 0 cparasitic c=5f
vinp source_p 0 {vcm + 0.5m}
vinn source_n 0 {vcm - 0.5m}
rsourcep source_p topp 1k
rsourcen source_n topn 1k
xtopp topp 0 cap_cmim w=49.7u l=49.7u
xtopn topn 0 cap_cmim w=49.7u l=49.7u
xpreamp topp topn clk_cmp prep pren vdda_pre 0 preamp
xlatch prep pren clk_cmp outp outn vdda 0 latch
* preamplifier-to-latch route, as in the core
xwire_prep prep 0 cparasitic c=2f
xwire_pren pren 0 cparasitic c=2f
xloadp outp 0 cap_cmim w=1.8u l=1.8u
xloadn outn 0 cap_cmim w=1.8u l=1.8u

* frozen preamplifier: differential input vd, outputs held at DC only
vd drive 0 dc 0 ac 1
vcommon common 0 {vcm}
efrozenp frozen_inp common drive 0 0.5
efrozenn frozen_inn common drive 0 -0.5
xfrozen frozen_inp frozen_inn vdda frozen_outp frozen_outn vdda 0 preamp
vhold hold 0 {vdd}
lholdp hold frozen_outp 1
lholdn hold frozen_outn 1

.option method=gear reltol=1e-4 chgtol=1e-16
.tran 0.1n 1.6u 0 5n

.control
run

* integration time and gain in the second decision
let half = v(vdda)[0] / 2
meas tran integration_time trig v(clk_cmp) val=$&half rise=2 targ v(xlatch.side_p) val=0.2 rise=2
let stop = 1u + integration_time
let split = v(prep) - v(pren)
meas tran differential find split at=$&stop
meas tran common find v(prep) at=$&stop
let gain = differential / 1e-3
let midlevel = v(vdda)[0] - (v(vdda)[0] - common) / 2

* charge that the reset returns to one integration node
meas tran reset_charge integ i(vpre) from=1.5u to=1.6u
let node_capacitance = abs(reset_charge) / (2 * v(vdda)[0])
let kelvin = v(kelvin)[0]
let reset_noise = sqrt(2 * 1.380649e-23 * kelvin / node_capacitance) / gain

* input-referred density of the frozen preamplifier over the integration bandwidth
alter vhold dc = $&midlevel
let bandwidth = 1 / (2 * integration_time)
noise v(frozen_outp,frozen_outn) vd dec 40 1k $&bandwidth
setplot tran1
let integrated = noise2.inoise_total
let total = sqrt(integrated^2 + reset_noise^2)
let noise_uv = 1e6 * total
let integrated_uv = 1e6 * integrated
let integration_ns = 1e9 * integration_time
let node_ff = 1e15 * node_capacitance
let reset_uv = 1e6 * reset_noise
echo "integration_ns = $&integration_ns"
echo "integration_gain = $&gain"
echo "node_ff = $&node_ff"
echo "integrated_uv = $&integrated_uv"
echo "reset_uv = $&reset_uv"
echo "noise_uv = $&noise_uv"
.endc
.end
