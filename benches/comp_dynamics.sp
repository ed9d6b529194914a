* Comparator resolution, kickback and energy
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, one for each cell of the timed comparator
vdda vdda 0 {vdd}
vpre vdda_pre 0 {vdd}
vlat vdda_lat 0 {vdd}
vddd vddd 0 {vdd}

* comparator clock from a kit inverter with its wire, as in the core
* The pulse drives the gate directly, a series resistor there stopped runs at clock edges.
vclock clock_in 0 pulse({vdd} 0 0 2n 2n 498n 1u)
xdriver clk_cmp clock_in vddd 0 sg13g2_inv_1
xwire_clk clk_cmp 0 cparasitic c=5f

* timed comparator: -10 mV, then +0.16 mV, then -0.16 mV (0.1 LSB)
vstep step 0 pwl(0 -10m 0.7u -10m 0.702u 0.16m 1.7u 0.16m 1.702u -0.16m)
bsourcep source_p 0 v = {vcm} + v(step) / 2
bsourcen source_n 0 v = {vcm} - v(step) / 2
rsourcep source_p topp 1k
rsourcen source_n topn 1k
xtopp topp 0 cap_cmim w=49.7u l=49.7u
xtopn topn 0 cap_cmim w=49.7u l=49.7u
xpreamp topp topn clk_cmp prep pren vdda_pre 0 preamp
xlatch prep pren clk_cmp outp outn vdda_lat 0 latch
* preamplifier-to-latch route, as in the core
xwire_prep prep 0 cparasitic c=2f
xwire_pren pren 0 cparasitic c=2f
* The routed logic takes cmp into its port buffer, a kit buf_1 behind 4.7 fF of
* its own wire, and the core adds 2 fF of route, so both loads sit on each output.
* A gate load, unlike a cap_cmim stand-in, does not grow with the MIM corner.
.subckt latch_load out vddd
xbuffer buffered out vddd 0 sg13g2_buf_1
xwire out 0 cparasitic c=6.7f
.ends latch_load
xloadp outp vddd latch_load
xloadn outn vddd latch_load

* kickback comparators on floating top plates, held only through 1 Gohm
* A 1 Gohm path keeps the operating point defined and leaves the plates
* floating over a decision, as they are during a conversion.
vsmallp small_source_p 0 {vcm + 0.5m}
vsmalln small_source_n 0 {vcm - 0.5m}
rsmallp small_source_p small_topp 1g
rsmalln small_source_n small_topn 1g
xsmalltopp small_topp 0 cap_cmim w=49.7u l=49.7u
xsmalltopn small_topn 0 cap_cmim w=49.7u l=49.7u
xsmallpreamp small_topp small_topn clk_cmp small_prep small_pren vdda 0 preamp
xsmalllatch small_prep small_pren clk_cmp small_outp small_outn vdda 0 latch
* preamplifier-to-latch route, as in the core
xwire_small_prep small_prep 0 cparasitic c=2f
xwire_small_pren small_pren 0 cparasitic c=2f
xsmallloadp small_outp vddd latch_load
xsmallloadn small_outn vddd latch_load
vlargep large_source_p 0 {vcm + 50m}
vlargen large_source_n 0 {vcm - 50m}
rlargep large_source_p large_topp 1g
rlargen large_source_n large_topn 1g
xlargetopp large_topp 0 cap_cmim w=49.7u l=49.7u
xlargetopn large_topn 0 cap_cmim w=49.7u l=49.7u
xlargepreamp large_topp large_topn clk_cmp large_prep large_pren vdda 0 preamp
xlargelatch large_prep large_pren clk_cmp large_outp large_outn vdda 0 latch
xlargeloadp large_outp vddd latch_load
xlargeloadn large_outn vddd latch_load

.option method=gear reltol=1e-4 chgtol=1e-16
.tran 0.1n 3u 0 5n

.control
run
let half = v(vdda)[0] / 2

* decision time of 0.1 LSB in each polarity
meas tran resolve_up trig v(clk_cmp) val=$&half rise=2 targ v(outp) val=$&half td=1u rise=1
meas tran resolve_down trig v(clk_cmp) val=$&half rise=3 targ v(outn) val=$&half td=2u rise=1
let resolve_ns = 1e9 * max(resolve_up, resolve_down)

* energy of each cell in the decision at 1 us, reset included
meas tran preamp_charge integ i(vpre) from=1u to=2u
meas tran latch_charge integ i(vlat) from=1u to=2u
let preamp_pj = -1e12 * preamp_charge * v(vdda)[0]
let latch_pj = -1e12 * latch_charge * v(vdda)[0]

* differential kickback on the floating top plates, decision at 2 us
let small_plates = v(small_topp) - v(small_topn)
let large_plates = v(large_topp) - v(large_topn)
meas tran small_before find small_plates at=1.99u
meas tran small_high max small_plates from=2u to=2.5u
meas tran small_low min small_plates from=2u to=2.5u
meas tran small_after find small_plates at=2.99u
meas tran large_before find large_plates at=1.99u
meas tran large_high max large_plates from=2u to=2.5u
meas tran large_low min large_plates from=2u to=2.5u
meas tran large_after find large_plates at=2.99u
let kick_small_uv = 1e6 * max(abs(small_high - small_before), abs(small_low - small_before))
let kick_large_uv = 1e6 * max(abs(large_high - large_before), abs(large_low - large_before))
let kick_residual_uv = 1e6 * max(abs(small_after - small_before), abs(large_after - large_before))

echo "resolve_ns = $&resolve_ns"
echo "preamp_pj = $&preamp_pj"
echo "latch_pj = $&latch_pj"
echo "kick_small_uv = $&kick_small_uv"
echo "kick_large_uv = $&kick_large_uv"
echo "kick_residual_uv = $&kick_residual_uv"
.endc
.end
