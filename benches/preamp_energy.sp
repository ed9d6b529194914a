* Preamplifier energy of one decision, drawn preamplifier
.include $ROOT/build/xschem/latch.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, one for the preamplifier to see its charge
vdda vdda 0 {vdd}
vpre vdda_pre 0 {vdd}
vddd vddd 0 {vdd}

* comparator clock from a kit inverter with its wire, as in the core
vclock clock_in 0 pulse({vdd} 0 0 2n 2n 498n 1u)
xdriver clk_cmp clock_in vddd 0 sg13g2_inv_1
xwire_clk clk_cmp 0 cparasitic c=5f

* top plates through 1 kohm, -10 mV for the first decision and 0.16 mV (0.1 LSB) for the second
vstep step 0 pwl(0 -10m 0.7u -10m 0.702u 0.16m)
bsourcep source_p 0 v = {vcm} + v(step) / 2
bsourcen source_n 0 v = {vcm} - v(step) / 2
rsourcep source_p topp 1k
rsourcen source_n topn 1k
xtopp topp 0 cap_cmim w=49.7u l=49.7u
xtopn topn 0 cap_cmim w=49.7u l=49.7u

* drawn preamplifier, loaded by the latch's schematic and its output loads
xpreamp topp topn clk_cmp prep pren vdda_pre 0 preamp
xlatch prep pren clk_cmp outp outn vdda 0 latch
* preamplifier-to-latch route, as in the core
xwire_prep prep 0 cparasitic c=2f
xwire_pren pren 0 cparasitic c=2f
xbufferp bufp outp vddd 0 sg13g2_buf_1
xbuffern bufn outn vddd 0 sg13g2_buf_1
xwirep outp 0 cparasitic c=6.7f
xwiren outn 0 cparasitic c=6.7f

.option method=gear reltol=1e-4 chgtol=1e-16
.tran 0.1n 2u 0 5n

.control
run

* energy of the decision at 1 us, reset included
meas tran preamp_charge integ i(vpre) from=1u to=2u
let preamp_pj = -1e12 * preamp_charge * v(vdda)[0]
echo "preamp_pj = $&preamp_pj"
.endc
.end
