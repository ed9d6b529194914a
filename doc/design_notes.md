# Design notes

Each entry records a design failure, its cause and its fix. Where a limit was
still missed, the entry counts the attempt on it. Figures name the run that
made them. Every figure here comes from schematic simulations unless it says
otherwise.

## Whole converter

### 1. Converter runs far over their CPU budget

The first `top_dc` trial at tt took 108 s for 46 us of simulated time (about
11,000 time points), so `top_sine` would have taken 25 min against its 10 min
budget. The ngspice profile (`rusage all`) put 85 % of the time in device
loading. The 45 kit buffers between the co-simulated logic and the core held
180 of the 316 PSP transistors.

Fix: each core-facing output of the logic now goes through a kit
`sg13g2_inv_1`, and the co-simulation wrapper inverts those bits so that the
core sees the logic's levels. A 14 us profile fell from 16.6 s to 11.3 s.

### 2. Relaxed tolerance stops the run

With `reltol=1e-3` the 14 us profile ran another 1.4 times faster, but the
whole `top_dc` run stopped at 156.5 us with "timestep too small". The top
benches keep `reltol=1e-4` in the deck. Raising `trtol` to 20 or relaxing
`abstol` and `vntol` changed the run time by less than 10 %.

The operating point at t = 0 converged only through ngspice's transient
fallback, which can leave a latch half-way. The whole-converter runs now start
with every node at 0 V (`uic`), which is the state before the supplies ramp.

### 3. Whole-converter benches remain over budget (R3)

`top_dc` (206 us, ten conversions) takes 6 min 25 s of CPU at tt against a
budget of 4 min, and `top_sine` (646 us, 32 conversions) takes 21 min 43 s
against 10 min, both measured by `signoff sim` on this machine. The cost is device loading
of about 270 PSP transistors at roughly 200 time points a microsecond during
conversion, which has no cheaper stand-in that keeps every analog block as
transistors.

## Logic co-simulation

### 4. A wide output vector hangs ngspice

A single 68-bit output vector of the d_cosim wrapper hung ngspice, because
the Icarus shim carries at most 32 bits a port. The wrapper now has one input
vector and three output vectors of 25, 20 and 23 bits. The SPICE instance
still has one input and one output list.

### 5. Residue rule of the logic check

The Icarus check first took a decision as `residue > 0`, which gave a code one
too low for every odd input. The converter's comparator resolves a tie either
way, and the check now takes `residue >= 0`. With that rule the check matches
floor((x + 1025)/2) over x from -1030 to 1030 units.

### 6. Icarus limits

Icarus 13 refused an `automatic` variable inside an `always` block, so it was
moved to module scope. `$isunknown` on a wide concatenation reported unknown
with every bit known, so the check compares a reduction XOR with `1'bx`. Icarus also refuses unpacked array parameters, so the weight package keeps
one `localparam` a weight and case tables rather than indexed arrays.

## Bootstrapped switch

The switch has its own rows in `signoff/pot_radix.toml`. Attempts on the
rows it misses are counted here.

### 7. Attempt 1: first cut

An Abo-Gray style switch with an 8 um main device and a 384 fF cap_cmim met
Ron (163 ohm at ss_cold against 300), energy and the first sample after an
empty capacitor at ss_cold. It missed the rest (`bootswitch` bench at each
corner):

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| injection_lsb | 0.80 | 0.26 | 1.27 | 1 |
| droop_lsb | 0.007 | 0.005 | 0.38 | 0.2 |
| vds_max_v | 1.593 | 1.611 | 1.494 | vdd + 0.1 |
| junction_forward_v | 0.187 | 0.233 | 0.207 | 0 |

Causes found: the capacitor bottom floats with the top at track start, so the
gate charge pulls it below vss. On the falling smp edge the gate is pulled to
vss through the guard device while the whole capacitor still hangs on the
gate, so the guard's Vds reaches vin plus a threshold. A bench MOS stand-in
for the comparator added 0.66 LSB of droop and was replaced by its
capacitance.

### 8. Attempt 2: smaller switch, reordered edges

The main device went from 8 to 6 um. Injection now meets (0.85 LSB at ff_hot)
and droop fell to 0.27 LSB, still over 0.2. Two reorderings of the edges were
tried and dropped. Returning the discharge device to the capacitor bottom met
stress but dragged vin down 0.2 V at high input while the switch was still on
(11.6 LSB error). A transmission gate in place of the input device kept the
kick device from turning the top PMOS on at high vin (Ron 47 kohm). The 1 ms
track at ff_hot still loses most of the boost (1.24 V to 0.31 V, 3.6 mV
error).

### 9. Attempt 3: a latch on the bootstrap capacitor, ordered edges

The gate is now driven by a latch powered by the bootstrap capacitor. Mtop
(top to gate) and Mclamp (gate to bottom) form its output, pgate its input,
and a 4.5 x 4.5 um cap_cmim from smp_b kicks pgate on both edges. On the
falling smp edge Mtop turns off first and Mclamp drops the gate onto the
bottom plate, so the gate never falls more than vdd below the top plate. The
bottom plate and the gate discharge follow on `late`, a slow copy of smp_b
made inside the cell, so the bottom plate is pulled down only after the switch
has opened and stays clamped at vss while the gate rises at track start. The
kick device became a PMOS on smp_b with its own well on pgate.

Results (`bootswitch`, `bootswitch_startup` and `bootswitch_leak` at each
corner): every Vgs, Vgd and Vds of the main and start-up benches is within
vdd + 0.1 V, injection fell to 0.065 LSB and the 1 ms track error to 0.72 mV
at ff_hot. Still missed:

| row | worst | limit | cause |
|---|---|---|---|
| switch_droop | 0.249 LSB at ff_hot | 0.2 | subthreshold leakage of the main device, 63 pA a side. A longer channel leaks more in this kit (73, 93, 132 pA at L 0.15, 0.18, 0.25 um) |
| switch_junctions | 0.16 V forward | reverse | the drain of Mtop_off above the top-plate well as the plates fall, Mkick's drain above its well as the bottom plate rises |
| switch_startup_junctions | 0.56 V forward at ss_cold | reverse | the top plate, which is Mcharge's well, lags vdda during the ramp. A well switch for Mcharge made it worse |
| switch_long_track_stress | 1.59 V at ff_hot | 1.42 V | after 1 ms of track the boost has leaked to 0.3 V (mostly the main device's gate current, 1.2 nA), and the next hold kick lifts the bottom plate to 1.55 V |
| switch_long_track_junctions | 0.53 V forward | reverse | the same event |

These rows stay pending after three attempts. Energy rose from 0.11 to 0.18
pJ a conversion at tt, because the delay capacitor (24 fF) and a damping
capacitor on mid (6 fF) charge from vdda every cycle.

## Comparator

### 10. Offset read wrong by several mV a sample

Sample 1 of the first offset runs read -8.7 mV where a run at reltol 1e-5,
chgtol 1e-18 and a 1 ns TMAX read +4.76 mV. With ngspice's default chgtol
(10 fC) one time step crossed the whole regeneration, and the gear method then
held the StrongARM at its unstable midpoint for the rest of the phase. The
offset and noise benches set `chgtol=1e-16`, which gives 4.76 mV.

### 11. Output latch glitches taken for the flip

Taking the offset from the first rising edge of the output caught glitches of
the SR latch before the decision. The bench now counts the high decisions
sampled 200 to 480 ns into each cycle and places the flip from that count.

### 12. Runs stop at clock edges

About one offset run in 30 at a corner stopped with "timestep too small" at a
clock edge inside the kit buffer that drove clk_cmp. A 100 ohm clock source, a
shifted edge, abstol of 10 pA and itl4 of 50 each moved the failure
elsewhere. `reltol=1e-4` removed it at ss_cold (30 of 30 samples, 12.4 s a
sample against the 5 s budget), but the planted fault still lost 4 of 90 runs
the same way, and one whole-converter run (`top_dc` at ss_cold) stopped at
79.5 us.

The failures sat on nodes of a few femtofarads with the sharpest edges: the
buffer's inner node, a 100 ohm series resistor into an inverter gate, and
clk_cmp itself. The comparator benches now drive clk_cmp from a kit inverter,
as the converter does, the bench pulses drive the first kit gate directly,
and clk_cmp carries a 5 fF wire estimate in the benches and in the core.
Each change cleared the case that had failed reproducibly (sample 16 at tt,
`top_dc` at ss_cold), where lower reltol, trtol, chgtol and abstol settings
did not. Sample 27 at ss_cold then stopped at a clk_cmp edge after a run of
100 ns steps, and with the step capped at 20 ns sample 29 at ss_cold stopped
11 ns into a regeneration. The offset bench now caps the step at 5 ns (TMAX),
which cleared both at 10.4 s a sample. Backward Euler (maxord=1) cleared
sample 27 too, at 57 s a sample. Every setting that let sample 29 finish gave
the same offset (0.39 mV).

### 13. Preamplifier energy at ff_hot

An estimate of 0.28 pJ a decision at ff_hot left little room under 0.3 pJ.
The integration capacitors went from 5.8 to 5 um a side, and `comp_dynamics`
measured 0.240 pJ at ff_hot.

### 14. Kickback peak

With 100 mV across the inputs the top plates see a differential kick of about
1.5 mV while the latch regenerates, ten times the 0.1 LSB budget. It builds up
after the decision is taken and returns when the comparator resets, and what
is left when the next decision starts is at most 41 uV (ff_hot). The
`comparator_kickback` row judges that residual, and the bench prints the peak
as `kick_large_uv`.

## DAC array layout

### 15. Attempt 1 on the half error: outer columns lack a neighbour strip

The first drawn array (`layout/dac_array.tcl`, 25 columns of 41 units in a
dummy ring) passes DRC and LVS in `signoff run signoff/dac_array.toml`, but
the `half_error` row reads 0.84 units at tt on the extracted array
(`signoff sim signoff/dac_array.toml array_halves --corner tt`) against 0.2.
Every unit carries about 0.26 fF of top-plate wiring over its own bottom plate,
which scales all weights alike, so the bench judges each half against the
array's mean unit (3.879 fF) rather than a lone kit unit (3.615 fF). The
largest error is bh[11], which fills the outer columns. Those columns have the
dummy ring's vss strip on one side in place of another top-plate strip, so
their units see less top-plate fringe than the inner ones. Making every column
gap the same width brought it only to about 0.78 units. The next attempt is a
vss Metal5 frame with top-plate TopMetal1 strips over it between the array
and the dummy ring, so that the edge units see the same surroundings as the
inner ones.

### 16. Switch benches start from 0 V

The three switch benches converged only through ngspice's transient fallback.
They now start with every node at 0 V and the supplies ramping over 2 us
(`bootswitch`, `bootswitch_leak`) or 100 ns (`bootswitch_startup`), and no
fallback is logged at tt, ss_cold or ff_hot. The stress and junction figures of
`bootswitch` and `bootswitch_leak` are taken from 3 us on, because the ramp
belongs to `bootswitch_startup`. Every row that was met stays met, and the
pending switch figures moved by at most 0.015 V.

### 17. The comparator load slows the converter runs

The kit flip-flop that now hangs on `cmp` raised `top_dc` at tt from 6 min
25 s to 7 min 37 s of CPU (`signoff sim signoff/pot_radix.toml top_dc --corner
tt`). `top_dc` and `top_sine` now carry time-outs of 20 and 60 minutes.

## Corner crossings

### 18. The switch's delayed discharge fires early at ss devices with bcs passives

At ss devices with bcs passives, -40 C and 1.08 V (`make crossings`, run
`bootswitch.ss_bcs_cold`, schematic) the switch misses injection (9.73 LSB),
stress (-0.371 V), the first sample (14.46 mV) and the start-up stress
(-0.361 V). In a waveform dump of that run `late` rises within about 10 ns of
smp falling, so Mdischarge empties `mid` while the gate is still boosted
(gate 1.92 V, mid 0.37 V), Mguard's Vds reaches 1.55 V and the held sample
drops from 1.000 to 0.986 V. The likely cause is the delay capacitor, a
cap_cmim that is smallest with bcs passives, against a latch that is slowest
with ss devices in the cold. This case is not mended yet and stands in
`signoff/pending`.

### 19. Latch energy over its row at ff devices with wcs passives

At ff devices with wcs passives, 85 C and 1.32 V (`comp_dynamics.ff_wcs_hot`,
schematic) the latch takes 0.1004 pJ a decision against 0.1. The bench loads
the latch with cap_cmim stand-ins, which are largest with wcs passives. Not
mended yet, listed in `signoff/pending`.

## Drawn array in the converter

### 20. Attempt 2 on the half error: frame and a vss Metal4 grid

The extracted array of attempt 1 showed two causes. Each unit carries about
251 aF of top-plate wiring over its own plate, but units in the outer columns
carry 230 aF, bottom-row units 206 aF and top-row units 347 aF, because the
joining bar lies over them. The Metal3 lanes and Metal4 stubs add 0.3 to 1.3 fF
a half wherever they pass a gap under the top strips, whatever the half's size.
For bh[11] this gave -0.38 and -0.46 units. A frame of vss Metal5 plates
without MIM was placed under top-plate strips between the array and the dummy
ring, every column gap was made 3.3 um, and the bottom-plate wiring was moved
below a vss Metal4 grid under every gap between plates (Metal3 stubs, Metal2
lanes, Metal3 buses). The `half_error` row then read 0.0062 units at tt and
0.0068 at ff_hot (`signoff run signoff/dac_array.toml`, extracted array), with
DRC and LVS clean. The grid and the frame, however, raised the top plate's
capacitance to vss inside the array from 48 to 153 fF, about 2.6 % of one
side's switched capacitance, so this attempt was not kept.

### 21. Attempt 3 on the half error: frame without the grid

The frame and the equal gaps were kept and the Metal4 grid was left out. The
`half_error` row read 0.110 units at tt and 0.121 at ff_hot (`signoff run
signoff/dac_array.toml`, extracted array), with DRC and LVS clean. The frame's
vss plates under the top strips still raised the top plate's capacitance to vss
inside the array to 101 fF, and with this array the converter's
`top_plate_parasitic` read 3.468 % at ff_hot against 2 % (`signoff sim
signoff/pot_radix.toml top_parasitic --corner ff_hot --samples 0`), a row that
was met before. So this attempt was not kept either.

### 22. Attempt 4 on the half error: own-net skirts, no vss beside the strips

Attempt 1 put 48 fF between `top` and vss inside the array, and with it in the
converter `top_plate_parasitic` read 2.005 % at ff_hot and `top_dc` a gain
error of 1.909 % at tt (`signoff sim signoff/pot_radix.toml top_parasitic
--corner ff_hot --samples 0`, `... top_dc --corner tt`). Moving the dummy ring
6 um out cut that to 26 fF and changed no half, so about 22 fF was lateral
TopMetal1 coupling of the outer strips and the joining bar to the ring's vss
bands. Attempt 4 therefore removes every vss conductor from beside and under
the strips. Each unit now carries a Metal4 skirt on its own net under the row
gap below it and the column gap on its right, which keeps the top plate off the
Metal2 lanes beneath and gives every unit the same gap coupling. The joining bar
lies 4 um beyond the last row gap, and the dummy ring stands 5 um clear of the
strips.

The outer columns then read about 58 aF low for each left and right pair of
units, because no strip lies beyond them. Units of column 0 get a mirrored
skirt arm, and both outer strips are widened 0.47 um outward over their own
plates. The halves are placed in point-symmetric pairs, so only the sum of
opposite edges has to match. The first and last rows read high, because their
plate edges face a strip over empty space, and a 0.3 um vss Metal5 bar one row
gap past each end stops that fringe as a next row would.

On the extracted array `signoff sim signoff/dac_array.toml array_halves`
reads 0.0245 units at tt, 0.0225 at ss_cold and 0.0268 at ff_hot, and the
array holds 25.2 fF from `top` to vss. `top_plate_parasitic` reads 1.362 % at
ff_hot and `top_dc` a gain error of 1.24 % at tt. `signoff run
signoff/dac_array.toml` ends in SIGNOFF PASS. The block grew to 102.2 x
160.8 um (16,450 um2), mostly for the clearance around the dummy ring, which
puts the dummy units about 7.6 um beyond the outer plates instead of one
pitch. Magic's extraction does not see the lithography and etch effect that
the dummies are there to even out, so the edge units' match rests on that
clearance being harmless. The balance between inner and edge units is tuned to
Magic's fringe model, not to a field solver.

## Corner crossings, continued

### 23. Switch at ss_bcs_cold, attempt 1: a longer delay of `late`

With its waveforms written out, the `bootswitch` deck shows `late` at half of
vdda about 8 ns after smp falls at both ss_cold and ss_bcs_cold, so the delay
capacitor is not what differs (note 18 guessed it was). At ss_bcs_cold the
smp_b kick lifts pgate to 1.62 V, and it falls back to 1.08 V within 2 ns
while the gate stays at 2.03 V. Mkick, gated by smp_b, conducts from pgate to
the bottom plate once pgate is a threshold above vdda, so at an input of 1.0 V
the latch cannot hold pgate near the top plate. With wcs capacitors (ss_cold)
the larger Ckick brings gate and pgate to about 1.6 V before `late` fires, so
the margin is thin there too. A 6 x 6 um Cdelay gave 12.7 LSB of injection and
Mdelay_p at L 3 um gave 11.6 LSB (`bootswitch` deck from `signoff sim
benches/crossings.toml bootswitch --corner ss_bcs_cold`, netlist edited,
schematic). Not taken.

### 24. Switch at ss_bcs_cold, attempt 2: a weaker Mkick

Mkick at 0.3 um instead of 0.5 um lets the kick flip the latch. Injection at
ss_bcs_cold fell to 0.32 LSB, and every met row stayed met at the three corners
and five crossings. switch_junctions got worse, because pgate, now held higher,
lags the top plate as Mcharge lets the domain fall: -0.160 V at tt against
-0.138, -0.179 against -0.160 at ss_cold, -0.153 against -0.145 at ff_hot. A
larger Ckick (5 to 5.5 um) lifts the bottom plate past vdd + 0.1 V. Not taken,
because a missed row may not get worse.

### 25. Switch at ss_bcs_cold, attempt 3: a weaker Mkick and a slower Mcharge

Adding Mcharge at L 0.3 um mends the four rows and improves switch_junctions
(-0.136, -0.158, -0.127 V) and the long-track stress at ff_hot (-0.101 V
against -0.174). It makes the start-up junctions worse (-0.472 V at tt against
-0.458, -0.383 against -0.364 at ff_hot) and the long-track junctions worse
(-0.614 V at ff_hot against -0.534). Not taken. The switch is unchanged, and
the case stays pending after three attempts.

### 26. Latch energy at ff_wcs_hot: the bench load

`comp_dynamics` loaded each latch output with a 1.8 um cap_cmim, about twice
the kit flip-flop's D pin that the converter hangs on cmp, and that stand-in
grew with wcs capacitors. Each output now drives a `sg13g2_dfrbp_1` D pin and a
2 fF route estimate, and the core carries the same 2 fF on cmp. latch_pj reads
0.0948 pJ at ff_hot (`signoff sim signoff/pot_radix.toml comp_dynamics
--corner ff_hot`, schematic; 0.0965 before). The latch itself is unchanged.
The bench runs about three times longer.

## Drawn array, continued

### 27. Attempt 5: dummy units back at the array's pitch

Attempt 4 met both rows but left the dummy units about 7.6 um beyond the outer
plates, where they no longer give the edge units the etch surroundings of the
inner ones. Attempt 5 puts them back one pitch out on every side, with a unit's
MIM and plate. Each dummy shorts its MIM through a 1.14 um contact on its far
side, a TopMetal1 pad over it and a TopVia1 down to a tab of its own plate,
and the tabs meet a vss band on Metal5. Two or three side dummies share a pad,
because the 3.0 um row pitch leaves no TopMetal1 space between pads of their
own. The strips end a TopMetal1 space short of the pads on the end rows, so a
bar over the middle row joins them and leaves the array over the middle left
dummy, which is shorted to `top` instead. Each unit of the middle row gains
about 0.14 fF from the bar, which is most of the remaining error. A bar beyond
a last dummy row shorted to `top` was tried first, and its plates added about
0.44 fF to each last-row unit (0.26 units at tt).

On the extracted array (`signoff sim signoff/dac_array.toml array_halves
--corner C`) the half error is 0.070 units at tt, 0.064 at ss_cold and 0.076 at
ff_hot. The array holds 33.5 fF from `top` to vss (25.2 fF in attempt 4), and
`top_plate_parasitic` reads 1.590 % at ff_hot (`signoff sim
signoff/pot_radix.toml top_parasitic --corner ff_hot --samples 0`). `signoff
run signoff/dac_array.toml` ends in SIGNOFF PASS, and the area falls from
16,450 to 14,346 um2. This attempt is the one kept.

### 28. `top_dc` stops at ss_cold on the extracted array

With the extracted array in the core, `top_dc` at ss_cold stopped at
192.511 us with "timestep too small" (timestep 6.25e-20 s) in the CI run of
commit 078aa19, so converts_dc and gain_error had no value there. The stop is
just after a falling clock edge, where the logic moves the bottom plates and
the comparator resets, as in note 12. The same deck reproduced it at the same
time. With reltol at 5e-5 it stopped at 101.5 us and with rshunt at 1 Tohm at
133.5 us. With the step capped at 20 ns instead of 50 ns it ran through, with
no bad conversion and a gain error of 1.463 % (`signoff sim` of the deck with
that cap at ss_cold, extracted array), in 9 min 34 s. `top_dc` now caps the
step at 20 ns.

### 29. `top_dc` and `top_sine` time out on a slower machine

The clean-clone CI run of commit 57da3c7 on a slower machine (8 cores at
2 GHz) took 66 min 38 s and ended in SIGNOFF FAIL for `signoff/pot_radix.toml`:
`top_dc` ran past its 20-minute time-out at all three corners, so converts_dc,
gain_error and analog_power had no value, and `top_sine` took 57 min of its
60. Alone on that machine `top_dc` takes about 14 min at ss_cold; with the
other corners and the linearity samples beside it, it took more than 20. KLU in
place of the default sparse solver was tried on `top_dc` at tt and ran about
six times slower, so it was left out. The decks and their step caps are
unchanged; the time-outs are now 45 minutes for `top_dc` and 100 minutes for
`top_sine`: about three times what `top_dc` took alone on the slower machine,
and 1.75 times what `top_sine` took in that CI run. No limit changed.

## Model

### 30. The planted driver fault does not move the model's SNDR

The fault `driver_long_pmos` draws the bottom-plate driver's PMOS at 1.3 um
for 0.13 um. The plan expected the largest low half (236 units) to settle with
a time constant near 0.5 us, so that decision 2 would see about 100 units
against its 45 and the model's SNDR would fall far under 56 dB. On the kit's
models the half settles well inside the 500 ns between the step and the next
decision, so the model's SNDR does not move and `sndr` does not fail. Three
attempts were made on it, all with the patch applied to a copy of the
project.

1. The model first took the time constant as the time to 63 % of the step
   (`signoff sim ... model --corner tt`). With the fault it read 115 ns
   against 18 ns, which leaves 0.013 of the step (3 units) after 500 ns, and
   the SNDR stayed at 60.87 dB against 60.92 dB without the fault.
2. The PMOS slews before it settles, so the model now fits the tail through
   its 10 % and 1 % points and adds the driver's delay, and settles each half
   as exp(-(t - delay)/tau). At ss_cold with the fault this gives a delay of
   118 ns and a tail of 46 ns (9.8 ns and 32 ns without it), a residue of
   2e-4 of the step after 500 ns, and an SNDR of 61.18 dB. The top plate is
   within 0.1 % of its final value 400 ns after the edge.
3. The transistor bench `bpdrv_settle` with the fault at ss_cold (`signoff
   sim ... bpdrv_settle --corner ss_cold`, no model) leaves 0.083 LSB 450 ns
   after the step against the 0.25 LSB of driver_settling. The transistors
   agree with the model: the tenfold PMOS still charges the 0.92 pF half from
   vref in about 300 ns, about three times faster than the plan's estimate.

The fault stays in `signoff/pot_radix.toml` as it is, with `fails =
"spec:sndr"`, and is listed in `signoff/pending` as a fault that is not
caught. The driver was not made weaker to let the fault show.

### 31. Top-plate droop with the extracted array

The model's switch bench holds each top plate on its extracted array, and its
droop in 13 us was 0.35 LSB differential at full scale at tt, against 0.006 LSB
in `bootswitch`, which loads the switch with one `cap_cmim` of m = 1025. Both
top plates lose charge in proportion to their voltage, about 0.2 nA at 1 V,
with the bottom plates on ideal sources as much as on their drivers, with or
without the preamplifier, and with or without the array's wiring capacitors
(hand runs of the model's switch deck at tt). With reltol at 1e-5 the figure
is the same, and with trapezoidal integration it doubles to 0.72 LSB. No
device of the array conducts, so this is taken as an integration error of
ngspice on the 1025 separate unit instances, not a leakage of the kit's
devices. The converter benches simulate the same netlist, so the model keeps
the measured droop, which keeps it alike to the transistor runs that it is
compared with. The switch_droop row is still judged on `bootswitch`.

## Logic

### 32. Unknown outputs after a reset held from power-up

The Icarus reset test powers the logic up with rst_n low from time 0 and no
edge on it. In the first run of `logic_tb` it counted 3 unknown outputs. With
the clock low at power-up, clk_cmp turned unknown for no time at the first
rising edge. With the clock high, smp, the plate drives, code, done and raw
were unknown from the first falling edge to the first rising one. The
asynchronous resets of the RTL act on an edge of reset_n, and a level that is
there from time 0 gives none, so each register stayed unknown until its own
clock edge found reset_n low. Silicon clears on the level, but the outputs are
what the test judges.

Fix: every output is now gated with rst_n itself (smp, clk_cmp, the plate
drives, code, done and raw), so a low rst_n forces known outputs with no edge.
The registers still leave reset through the two-stage synchroniser, two clocks
after rst_n rises, so the gates never cut a pulse on release. A first try
gated the outputs with the synchroniser's output ANDed with rst_n, which put
rst_n into the reset tree and left the gate ahead of clk_cmp with an input that
moves after the rising clock edge, so the outputs take rst_n directly. The
flow's constraints give the asynchronous path from rst_n to the outputs no
clock edge to meet (`flow/sar_logic.sdc`). `logic_tb` now prints
`unknown_after_reset = 0` and `failures = 0`, and the planted fault
`logic_weight` still gives `failures = 3892` on a patched copy (hand runs of
`benches/logic_tb.py`).

### 33. Latch energy with the load of the routed logic

The converter benches hung the D pin of a kit `sg13g2_dfrbp_1` (1.68 fF) on
`cmp`, with a 2 fF route estimate in the core. The routed logic (`logic_flow`)
takes `cmp` into a port buffer, a kit `sg13g2_buf_1` (2.29 fF) behind 4.72 fF
of its own wire, so the latch drives about 9 fF where the benches gave it 3.7.
With that load on each output `comp_dynamics` read latch_pj = 0.1047 pJ at
ff_hot against the 0.1 pJ of latch_energy (`signoff sim
signoff/pot_radix.toml comp_dynamics --corner ff_hot`, schematic). A hand run
of the same deck split the energy into 81 fJ for the decision, 14 fJ for the
reset and 6.5 fJ of leakage over the rest of the microsecond.

Fix: the latch's tail switch M3 goes from 2 um to 1 um, the cross-coupled
PMOS M6 and M7 from 1 um to 0.5 um, and the reset switches M10 to M13 from
0.3 um to the 0.15 um minimum. latch_pj is 0.0906 pJ at ff_hot and 0.0361 pJ at
ss_cold, the resolution of 0.1 LSB stays at 11.7 ns (ff_hot) and 22.3 ns
(ss_cold), the kickback residual at 41 uV, and comparator_offset reads
2.59 mV sigma over 30 samples at ff_hot (2.53 mV before), all from `signoff
sim` of each bench at that corner. The logic wrapper now hangs the kit buffer
and 4.7 fF on `cmp` in place of the flip-flop, and `comp_dynamics` loads each
latch output with the buffer and 6.7 fF (the logic's wire and the core's
route). After the reset change of note 32 the flow routed only 2.1 fF of wire
to the buffer (`cmp_load_ff` = 4.39 fF), and the benches keep the larger
figure.

## Second sampling switch

The second switch keeps the main device, the bootstrap capacitor and the
domain that rides on it, and changes how the capacitor is charged and how the
domain is switched. Cboot (24 x 24 um) is charged in hold by an NMOS,
Mcharge, from vdda. Its gate is lifted to about 1.7 vdda by a cross-coupled
pump (Mprecharge, Mprecharge_b, Cpump, Cpump_b) that runs from `clk` whenever
smp is low, reset included, so the pump node never falls below vdda less a
threshold. Inside the domain Mtop and Mclamp put the gate on the top plate in
track and on the bottom plate in hold. Their common gate `ctl` is kept on the
other plate by Mctl_top and Mctl_bottom, and a step through Cstep moves it
at both edges, so each keeper helps the step instead of resisting it. Minit
(gate smp) takes the bottom plate off vss at track start, before the gate is
up, and a slow Mbottom empties it in hold. Since attempt 5 the step and
Mbottom are driven from hold_late, a copy of smp_b whose fall is delayed
inside the cell, and Cfollow couples ctl to the bottom plate.
Every PMOS sits either in the top plate's well with no diffusion on vdda, or
in a vdda well among the pump drivers.

The guarded pull-down of the gate that the review proposed was worked through
first and not built. A guard with its gate on vdda conducts only once its
source is a threshold below vdda, so while the gate is boosted it sees vin
plus a threshold, 1.5 V at vin 1.0 V and ss_cold against the 1.18 V limit.
The gate therefore has to come down to the bottom plate inside the domain
before anything outside may touch it, and a signal from the vdda domain can
reach the domain only through a capacitor.

### 34. Attempt 1: a step on the gate and a clocked pull-down of ctl

The first schematic stepped the gate down from smp through a 3.5 x 3.5 um
cap_cmim at the hold edge, pulled ctl to the bottom plate at track start
through a clocked stack behind two guards (gates on the top plate and on
vdda), and drove the pump from starved drivers (L 4 um) so that the top plate
would follow a slow pump edge. At tt Ron read 61.8 kohm and injection 241 LSB
(`signoff sim signoff/pot_radix.toml bootswitch --corner tt`, schematic of
that attempt). At an input of 1.0 V neither edge turned the domain over. At
track start the stack lost to Mctl_top, whose gate was still at vss, and at
the hold edge Mtop restored the stepped gate before Mctl_top could lift ctl.
The pump edge took only 10 ns to reach 0.9 V and rose while the top plate was
still at vin + vdda, so Mcharge emptied the top plate into vdda.

Fix: step ctl instead of the gate, and drop the stack.

### 35. Attempt 2: a step on ctl, weak keepers and starved pump drivers

With Cstep at 2.5 x 2.5 um from smp_b onto ctl and keepers of W 0.15 um and
L 0.5 to 1 um, both edges turned over at an input of 0.2 V and not at 1.0 V.
The step was 0.6 vddd, short of the 0.8 V that takes ctl within a threshold of
the top plate when the boost is 1.18 V. At 4.5 x 4.5 um both edges turned at
every input: Ron 182 ohm, injection 0.53 LSB, droop 0.0055 LSB, energy
1.34 pJ (tt, same command, schematic of that attempt). The starved drivers
left their outputs floating at each clock edge, and the gate coupling of the
pump pair pulled drive to -0.31 V and drive_b to -0.26 V. Slower falls of
clk_b and drive_b raised the energy to 2.41 pJ and lifted drive_b to 1.74 V,
above vdda.

Fix: strong pump drivers, with the order of the pump edges set by logic.

### 36. Attempt 3: strong pump drivers with interlocks

The pump driver became a NOR of clk, smp, drive_b and the bottom plate, so the
pump waited for the bottom plate to fall, and energy fell to 0.39 pJ at tt.
The internal nodes of its series PMOS float at vdda at track start, and the
rising inputs lift them above their well: up to 0.41 V over vdda after
reordering. The bottom plate dipped to -0.15 V at track start where Mbottom
let go before Minit took it. With Minit at 1 um and Mbottom at L 2 um, tt read
stress -0.29 V and junctions -0.36 V. A two-input NOR of smp_late and a delayed
clock then fired the pump at the hold edge itself, while the top plate was at
vin + vdda, so Mcharge emptied it again. The bottom plate followed the top
plate down in 2.5 ns and left ctl 0.36 V above the top plate.

Fix: move the pump to the other clock phase.

### 37. Attempt 4: the pump on the high clock phase

This was the schematic until attempt 5. The pump rises while the clock is
high, so the first pump edge of a hold comes 0.5 us after the hold edge, once
the bottom plate is at vss, and the last one ends in the middle of clock 19.
drive_b is the clock delayed by three inverters, the last strong enough to
hold drive_b against pump_b through Cpump_b. A first version delayed the clock
with an inverter of L 1 um, whose gate capacitance coupled the clock edge into
its own output (0.43 V below vss), so plain inverters set the delay. The main
device went from 4.6 to 4.4 um because droop read 0.208 LSB at ff_hot at 4.6
um (`signoff sim signoff/pot_radix.toml bootswitch --corner ff_hot`, schematic
of attempt 3). `benches/bootswitch.sp` now runs with abstol at 1e-11 A,
because at the default the run at tt stopped at a clock edge with "timestep
too small".

The figures below come from `signoff sim signoff/pot_radix.toml BENCH
--corner C` for each bench and corner, on this schematic.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| `bootswitch.ron_max_ohm` | 192.0 | 262.1 | 177.8 | <= 300 ohm |
| `bootswitch.injection_lsb` | 0.504 | 0.479 | 0.492 | <= 1 LSB |
| `bootswitch.droop_lsb` | 0.0040 | 0.0035 | 0.198 | <= 0.2 LSB |
| `bootswitch.energy_pj` | 0.526 | 0.397 | 1.274 | <= 2 pJ |
| `bootswitch.stress_margin_v` | -0.157 | -0.106 | -0.175 | >= 0 V |
| `bootswitch.junction_margin_v` | -0.160 | -0.155 | -0.150 | >= 0 V |
| `bootswitch_startup.first_sample_error_mv` | 0.918 | 202 | 0.735 | <= 0.78 mV |
| `bootswitch_startup.stress_margin_v` | -0.239 | -0.217 | -0.237 | >= 0 V |
| `bootswitch_startup.junction_margin_v` | -0.416 | -0.530 | -0.305 | >= 0 V |
| `bootswitch_leak.long_track_error_mv` | 0.504 | 0.549 | 0.770 | <= 1.56 mV |
| `bootswitch_leak.stress_margin_v` | -0.105 | -0.106 | 0.006 | >= 0 V |
| `bootswitch_leak.junction_margin_v` | -0.375 | -0.224 | -0.570 | >= 0 V |

Droop, Ron, injection, energy and the long-track error are met at all three
corners, and droop is met for the first time. The capacitor is full before the
first track (`boot_charge_v` 1.08 to 1.32 V, vdda at each corner), and after
the 1 ms reset the sample is good at every corner (`long_reset_error_mv`
0.74 to 0.92 mV). The first-sample row misses at tt because the sampling
offset of the pair, about 0.5 LSB, is larger than its 0.78 mV limit. The
first switch's offset was 0.064 LSB. The cause of the larger offset has not
been found.

At ss_cold the switch does not open at the first sample after the 100 ns
supply ramp: the held difference follows the input step that comes 0.2 us
after the hold edge (202 mV of error), while the sample after the long reset
is good. The start-up and long-track decks first read each sample at the same
instant as the input and held the input constant, so a switch that stayed
closed read as no error (0.0001 mV at ss_cold). Both decks now step the input
0.1 V 0.2 us after the hold edge and read the input before the edge and the
held value after the step. The long-track deck also opens the switch on a
falling clock edge now, as the logic does. The cause of the failed first
opening has not been found. `top_dc` at ss_cold, whose supplies ramp in 2 us,
converts its first sample correctly.

The stress and junction rows are missed at every corner. In the waveforms of
the `bootswitch` deck at tt, written out with a `wrdata` line added for this
note, the worst items are the gate and the bottom plate dipping 0.16 V below
vss at track start, while neither Mbottom nor Minit holds the bottom plate, Mtop's
Vgs of 1.46 V while ctl lags the rising bottom plate, and ctl 0.13 V above the
top plate at the hold edge. The start-up and long-track decks were not broken
down by device. These rows stay missed after four recorded attempts on the
second design.

`bootswitch_startup` takes about 11 minutes a corner, because the logic and
the pump run through 1 ms of reset, and `bootswitch_leak` about 2.5 minutes,
because the pump drivers switch at every clock edge of the 1 ms track.
`signoff sim signoff/pot_radix.toml top_dc --corner ss_cold` on this switch
printed `bad_conversions = 0`, `gain_error_pct = 1.24` and `power_uw =
0.374` (498 s).

At the five crossings (the crossing table of commit 5b278bf) Ron and droop also miss at
ff_wcs_hot (1154 ohm and 0.244 LSB), the first sample misses at
slow_cold_high, slow_hot_low and ss_bcs_cold, and stress and junctions miss
everywhere. The long-track error, injection and energy are met at all five.

### 38. Attempt 5: the bottom plate handed over before the step

The waveforms of attempt 4 at tt were broken down device by device. The run
was ngspice on the deck that `signoff sim signoff/pot_radix.toml bootswitch
--corner tt` writes, with a `wrdata` line for every node of the cell, and
each terminal pair and junction of every device was checked against the
limits of `benches/bootswitch_stress.ctl`. The exploratory runs quoted below
are the same deck with the cell's netlist edited as stated. Three causes were
found:

1. At track start Cstep stepped ctl down while Mctl_top still held ctl on the
   top plate, so the step pulled the top plate down with it. Mbottom let go of
   the bottom plate at the same edge and Minit had not yet taken it, so the
   bottom plate followed to 0.15 V below vss and took the gate with it.
2. After the step ctl sat near vss. The plates then rose by vin, and rose
   again when the switch closed and the charge held on the DAC lifted the
   input (0.2 to 0.8 V in the full-scale swap of the deck). The weak
   Mctl_bottom let ctl lag, and Mtop saw 1.46 V.
3. In hold Mbottom took the plates from vin to vss in about 2 ns, faster than
   Mctl_top could bring ctl down with them, so ctl stood 0.13 V above the top
   plate. The step itself stayed below the boost.

The fix hands the bottom plate over make-before-break and moves ctl with the
plates:

- A delay inside the cell (Mslow_p, Mslow_n and the starving Mstarve, then
  two inverters) makes hold_late from smp_late. hold_late falls 0.7 ns after
  smp rises and rises 0.3 ns after smp falls (tt). Mbottom and Cstep are
  driven from hold_late, so Minit joins the bottom plate to vin before
  Mbottom lets go and before ctl is stepped.
- Cfollow (3.3 x 3.3 um) couples ctl to the bottom plate, so ctl follows the
  jump of the input as the switch closes. A stronger Mctl_bottom (W 0.5 um, L
  0.13 um) was tried first. It held ctl on the bottom plate against the step
  at the hold edge, and the switch did not open (droop 17 LSB at tt).
- Cstep is 6 x 6 um, a step of about 0.75 vdda with Cfollow. At 5.5 um the
  switch did not open at ss_cold, because the step reached only 0.67 V at vin
  1.0 V and Mctl_bottom pulled ctl back. At 7 um the cell came out of the
  supply ramp at ff_hot with the gate on the top plate (Ron 2210 ohm), and
  6.5 um read the same Ron (its waveforms were not examined).
- Ccomp (3.8 x 3.8 um) from track_late onto the bottom plate cancels the step
  that reaches the plate through Cstep and Cfollow. Without it the gate rose
  0.27 V at the hold edge (Mswitch Vgs 1.39 V at tt).
- Mbottom went from L 2 to L 6 um, so the plates fall more slowly in hold and
  Mctl_top keeps ctl within 0.04 V of the top plate (0.13 V before, tt).
- Mhold_late_p (2 um) and Mtrack_late_p (1 um) hold their outputs near vdda
  while the plates and ctl rise before the step and kick them through Cstep
  and Ccomp.

The figures below come from `signoff sim signoff/pot_radix.toml BENCH
--corner C` for each bench and corner, on this schematic. The time is the
wall time of the run on this machine with three or four runs at once.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| `bootswitch.ron_max_ohm` | 193.2 | 266.1 | 179.1 | <= 300 ohm |
| `bootswitch.injection_lsb` | 0.483 | 0.666 | 0.477 | <= 1 LSB |
| `bootswitch.droop_lsb` | 0.0039 | 0.0024 | 0.212 | <= 0.2 LSB |
| `bootswitch.energy_pj` | 0.777 | 0.587 | 2.478 | <= 2 pJ |
| `bootswitch.stress_margin_v` | 0.004 | -0.018 | -0.013 | >= 0 V |
| `bootswitch.junction_margin_v` | -0.097 | -0.119 | -0.113 | >= 0 V |
| `bootswitch_startup.boot_charge_v` | 1.199 | 1.079 | 1.315 | |
| `bootswitch_startup.first_sample_error_mv` | 0.757 | 1.042 | 0.724 | <= 0.78 mV |
| `bootswitch_startup.long_reset_error_mv` | 0.769 | 1.063 | 0.731 | |
| `bootswitch_startup.stress_margin_v` | -0.094 | -0.123 | -0.029 | >= 0 V |
| `bootswitch_startup.junction_margin_v` | -0.421 | -0.531 | -0.316 | >= 0 V |
| `bootswitch_leak.boost_start_v` | 1.173 | 1.056 | 1.280 | |
| `bootswitch_leak.boost_end_v` | 1.040 | 1.042 | 0.647 | |
| `bootswitch_leak.long_track_error_mv` | 0.374 | 0.667 | 1.156 | <= 1.56 mV |
| `bootswitch_leak.stress_margin_v` | 0.004 | -0.019 | 0.014 | >= 0 V |
| `bootswitch_leak.junction_margin_v` | -0.097 | -0.117 | -0.201 | >= 0 V |
| run time, `bootswitch` | 17 s | 18 s | 18 s | |
| run time, `bootswitch_startup` | 649 s | 664 s | 620 s | |
| run time, `bootswitch_leak` | 142 s | 147 s | 166 s | |

At tt every row of the `bootswitch` and `bootswitch_leak` decks is now met
except the junctions, and so is the first sample (0.757 mV), but
switch_startup_stress is not (-0.094 V). The switch opens at the
first sample after the supply ramp at ss_cold, where attempt 4 read 202 mV,
but the error of 1.04 mV is over the limit. The analog devices (Mswitch, Min,
Minit, Mtop, Mclamp, Mctl_top, Mctl_bottom, Mcharge and the pump pair) are
within the stress limit at all three corners in the `bootswitch` deck. Mbottom
is not at ss_cold, because its gate is hold_late. The rows still missed, with their causes as far as they were found:

- The junction rows at every corner, and the stress rows at ss_cold and
  ff_hot, are set by CMOS nodes of the vdda domain that overshoot their rails
  by 0.05 to 0.12 V as their inputs switch. drive, drive_b, drive_mid, clk_b
  and clk_bb did so in attempt 4 as well. track_late and hold_late also take
  a kick through Ccomp and Cstep while the plates rise before the step
  (0.11 V over vdda at ff_hot). At ss_cold and ff_hot the overshoot puts the
  Vds of Mhold_late_n, Mtrack_late_n and Mdrive_n1 and the Vgs of Mbottom
  up to 18 mV over the limit. Inside the domain the gate still stands 0.05
  to 0.07 V above the top plate at the hold edge at all three corners, and
  ctl 0.04 V.
- Energy (2.48 pJ) and droop (0.212 LSB) at ff_hot. With the delay and Ccomp
  taken out and Mbottom and Cstep back on smp_b, the same deck read 1.33 pJ
  and 0.197 LSB, so both come from the new parts. Cstep and Ccomp are now
  charged from vdda instead of the logic's buffer, which accounts for about
  0.25 pJ of the rise (by hand, at the kit's 1.5 fF/um2). The rest, and the
  rise in droop, were not traced.
- The start-up stress and junction rows. The start-up deck at tt, cut to
  its first 30 us and written out with `wrdata` (it then read the same two
  margins as the full run), puts the worst junction in the supply ramp:
  hold_late rises with vdda and lifts ctl through Cstep to 0.42 V above the
  top plate at 61 ns, before the pump has charged the capacitor. The worst
  stress item is the Vds of Mdrive_p2 at the first track start (3.5 us),
  where drive_mid floats 0.19 V over vdda inside the pump's NOR.
- The first sample at ss_cold (1.04 mV). Its cause was not traced.

`bootswitch_startup` still takes about 11 minutes. At tt the same deck with
TMAX at 50 ns, 250 ns and 1 us took 666, 648 and 666 s, and the figures
agreed to 0.003 mV in the errors and 0.4 mV in the margins, because the time is spent at the 2000 clock edges of the reset and
not between them. These three runs were on an intermediate schematic of this
attempt. The deck keeps TMAX at 50 ns. Ending the long reset early would stop
the deck from judging the 1 ms reset, so it was not done.

At the five crossings (`signoff sim benches/crossings.toml BENCH --corner X`,
same schematic) the figures are:

| figure | slow_cold_high | slow_hot_low | fast_hot_low | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|
| `bootswitch.ron_max_ohm` | 159.2 | 288.1 | 241.4 | 269.9 | 2199 |
| `bootswitch.injection_lsb` | 0.473 | 0.453 | 0.434 | 0.426 | 0.354 |
| `bootswitch.droop_lsb` | 0.0013 | 0.0069 | 0.197 | 6.67 | 0.483 |
| `bootswitch.energy_pj` | 0.858 | 0.571 | 1.447 | -0.085 | 2.512 |
| `bootswitch.stress_margin_v` | -0.012 | -0.026 | -0.007 | -0.243 | -0.025 |
| `bootswitch.junction_margin_v` | -0.123 | -0.102 | -0.085 | -0.415 | -0.125 |
| `bootswitch_startup.first_sample_error_mv` | 0.730 | 0.705 | 0.659 | 200.9 | 0.553 |
| `bootswitch_startup.long_reset_error_mv` | 0.742 | 0.715 | 0.666 | 0.677 | 0.556 |
| `bootswitch_startup.stress_margin_v` | -0.143 | -0.099 | -0.064 | -0.247 | -0.041 |
| `bootswitch_startup.junction_margin_v` | -0.536 | -0.431 | -0.310 | -0.528 | -0.326 |
| `bootswitch_leak.long_track_error_mv` | 0.504 | 0.409 | 0.600 | 198.5 | 2.011 |
| `bootswitch_leak.stress_margin_v` | 0.004 | -0.027 | -0.008 | -0.010 | -0.012 |
| `bootswitch_leak.junction_margin_v` | -0.114 | -0.100 | -0.153 | -0.114 | -0.633 |

Cstep has too narrow a window for the crossings. At ss_bcs_cold the switch
does not open at the hold edge (droop 6.67 LSB, and the first sample and the
long track follow the input step), as at ss_cold with Cstep at 5.5 um. At
ff_wcs_hot the gate stays on the top plate in hold (Ron 2199 ohm, the boost
only 0.54 V at the start of the long track), as at ff_hot with Cstep at 6.5
um. Neither crossing was broken down by device. A step that is large at the
hold edge and small at track start, or a start of ctl on the top plate that
the supply ramp cannot upset, is needed before the crossings can be met. Ron,
injection and droop are otherwise met at the crossings, and the first sample
is met at slow_cold_high and slow_hot_low, where attempt 4 missed it.

### 39. The second switch is not kept

Attempt 5 meets Ron, injection and the long-track error at the three corners
and meets the first sample at tt and ff_hot, but it misses two rows that the
first switch meets, switch_energy (2.478 pJ at ff_hot against 2 pJ; the first
switch reads 0.394 pJ) and switch_stress (-0.018 V at ss_cold and -0.013 V at
ff_hot; the first switch reads +0.010 V and +0.036 V), and it does not open at
ss_bcs_cold. The `model` bench on it stopped at ff_hot before its figures
(`signoff sim signoff/pot_radix.toml model --corner ff_hot` in the tree of
attempt 5), because its driver deck holds the switch with a still clock and no
supply ramp, and the latch in the bootstrap domain then settles with the gate
on the top plate, so the switch stays closed and the top plate does not move
(7.5e-10 V after the driver's edge). A met row may not become missed, so the
converter keeps the first switch, with its clock pin unused, and the rows that
it misses stay in `signoff/pending`. The schematic of attempt 5 and its three
decks stay in the history of the main branch (commit 3cbd3b7) for the next
attempt, which needs a step on ctl that is large at the hold edge and small at
track start, a power-up state of ctl that the supply ramp cannot upset, and
drivers on vdda whose nodes stay within their rails.

### 40. The first switch, driven as the logic drives it, opens late

The start-up deck now takes smp, smp_b and the pump clock from the logic
wrapper itself, and it steps the input 0.1 V inwards 0.2 us after the hold
edge, so a switch that is still closed shows the step as error. On the first
switch the first sample after power-up reads 1.889 mV of error at tt and
1.469 mV at ss_cold against 0.78 mV, and the start-up stress -0.196 V at tt and
-0.383 V at ss_cold (`signoff sim signoff/pot_radix.toml bootswitch_startup
--corner C`, schematic). The rows had been met on a deck that drove the switch
from two kit `sg13g2_buf_2` cells with separate sources and read the sample
with the input held constant.

A waveform dump of the same deck at tt, cut to 11 us, shows the cause. The
wrapper's `sg13g2_inv_1` gives smp_b a slower edge than the buffer did, so the
hold kick lifts pgate only to 1.21 V while the top plate sits at 2.14 V, and
Mfollow pulls it back to 1.00 V within 3 ns. The latch on the bootstrap
capacitor does not flip, the gate stays boosted until `late` rises 8 ns later,
and Mdischarge then empties mid under the boosted gate, which drags both inputs
down by about 30 mV through the still closed switches. Both plates hold about
18 mV low, and the two sides differ by 1.9 mV at full scale. This is the race
of R19 in the design review, now at the sign-off corners. The converter's
benches pass on it because every conversion takes the same error. The
`bootswitch` and `bootswitch_leak` decks still drive the switch from
`sg13g2_buf_2` cells, so their figures are those of a sharper edge than the
logic gives. Not mended: the second switch that was to replace this one is not
kept (note 39).

## Model, continued

### 41. The droop read by the model's switch deck depends on the step cap

The model's switch deck holds each top plate on its extracted array. With two
of its nine holds run by hand at tt on the header and netlist that sign-off
wrote, the droop at +0.8 V read -0.17, +0.02, +0.15, -0.34, -0.18 and +0.15 LSB
with the step capped at 0.5, 1, 2, 5, 10 and 20 ns, while the sampling offsets
agreed within 0.01 LSB. A tighter reltol at 5 ns and a still pump clock changed
nothing. The cause is not found. It is taken, with note 31, as an integration
error of ngspice on the 1025 separate unit instances. The deck keeps its 5 ns
cap rather than a cap chosen by its answer, and a comment in
`model/blocks.py` says so. The switch_droop row is judged on `bootswitch`,
whose array is one `cap_cmim` instance.

## First switch, continued

### 42. A local kick driver for the late opening of note 40

The hold kick reached pgate through Ckick straight from smp_b, so its size
followed the edge that the logic wrapper gives smp_b. The cell now regenerates
that edge itself. Mbuffer_p and Mbuffer_n (0.3 and 0.15 um) invert smp_b into
kick_b, Mkick_p and Mkick_n (1.0 and 0.15 um) drive `kick`, and Ckick hangs
from `kick` instead of smp_b. The kick then rises in about 50 ps whatever edge
smp_b has, after Mkick has turned off. Ckick is 4.0 x 4.0 um, and a new
Cbottom (5 x 5 um, bottom plate to vss) takes the kick's share on the bottom
plate, so the bottom stays within vdd + 0.1 V at the hold edge.

The window is narrow. In runs of `bootswitch` and `bootswitch_startup` on
scratch copies of the schematic, Ckick at 3.0 to 3.5 um did not flip the latch
at the hot, low-supply end, and Ckick at 4.5 um with no Cbottom put the bottom
plate over its limit and missed switch_stress at ss_cold. The figures of the
kept sizes are in the README (clean-clone run). In the runs made while sizing,
the switch met switch_first_sample (0.544, 0.422 and 0.355 mV at tt, ss_cold
and ff_hot), switch_startup_stress (+0.007, +0.003 and +0.033 V) and
switch_long_track_stress (+0.061, +0.047 and +0.050 V), and top_dc converted
every input at ss_cold with no bad conversion (`signoff sim
signoff/pot_radix.toml BENCH --corner C -j 1`, schematic). The droop at ff_hot
(0.255 LSB) and the three junction rows are still missed, because the kick
driver does not touch their causes (notes 7 to 9).

## Drawn core

### 43. `top_sine` timed on every extracted leaf

Before any leaf but the array and the driver had its layout key, `top_sine`
was run once at tt on a scratch copy of `signoff/pot_radix.toml` that added
the keys of the switch, the preamplifier and the latch, in a clean clone of
commit 297ee82 with the latch script of the comparator's branch at that time
(`signoff sim CONFIG top_sine --corner tt -j 1`). It took 25 min 39 s on one
ngspice thread, with three other simulations on the machine, and read
57.1 dB, against 21 min 9 s and 59.6 dB with the schematic leaves in the
clean-clone run of commit cf22e3d. The extracted switch of that copy is the
one that misses its own rows (note 44), so the SNDR is not a figure of the
converter. The time is what was measured.

Each drawn leaf keeps a record of its layout attempts beside these notes:
`notes_bootswitch.md` (the switch), `notes_comparator.md` (the preamplifier
and the latch) and `notes_bpdrv_array.md` (the bottom-plate driver and the
array's wiring). The notes below give each failure that changed the design.

### 44. The extracted switch does not open on the kick

Cause: on the switch's first extraction pgate carried about 8.8 fF of wiring
and gate and top about 11 fF each, against none on the schematic. The kick's
share that reaches pgate falls with every femtofarad there, so at tt and
ss_cold the hold kick did not flip the latch on the bootstrap capacitor, and
`late` opened the switch about 13 ns later with its gate still boosted. The
extracted switch missed switch_injection (up to 2.06 LSB), switch_stress
(-0.318 V at ss_cold) and switch_first_sample, and the leaf's own Ron row read
476 ohm at ss_cold. Five layout attempts (pgate and kick on short bars below
the row with Ckick under the pgate devices, tracks packed from the row upward,
kick_b beside the row) brought kick_b from 8.9 to 3.5 fF but left about
4.4 fF on pgate to nets other than kick, and the latch still did not flip.

Fix: two size steps on the schematic, with the layout reading the sizes from
its netlist. Ckick went from 4.0 to 5.5 um and Cbottom from 5 to 7 um, so the
kick holds with 1.5 fF more on pgate than the extraction has. Mfollow went to
L 0.3 um and Mkick_n to L 0.5 um, so the kick outlasts Mfollow at a low input
and kick falls slowly at the start of track. Then Mkick_p went from 1.0 to
2.0 um and Mbuffer_n from 0.15 to 0.3 um, because the extracted first sample
still read 0.811 mV at tt and 0.832 mV at ss_cold. The extracted switch then
met every row that its schematic meets at the three corners (`signoff sim` of
`bootswitch`, `bootswitch_leak` and `bootswitch_startup` on a scratch copy of
the configuration with the switch's layout key). The cost is energy: 1.18 pJ
for both switches at ff_hot against 0.60 pJ before, under the 2 pJ row. At
the ss_bcs_cold crossing the extracted first sample reads 0.802 mV against
0.78 mV, a new crossing miss (doc/crossings.md).

### 45. Latch energy on the extraction

Cause: the latch's energy row counts the wiring on every switched node. The
first drawn latch read 0.130 pJ at ff_hot against 0.1 pJ, where the schematic
reads 0.088 pJ, and a compact redraw with two abutting rows still read
0.133 pJ. With the extraction's wiring elements scaled by hand in a copy of
the ff_hot deck, the row needed every switched node's wiring (outputs, clk_b,
cross nodes, tail) at about 40 % of that draw.

Fix: smaller devices on the switched nodes (cross pairs 0.3 um in two
fingers, input pair 0.4 um at L 0.5 um, tail 0.6 um and clock inverter
0.3 um in two fingers), which still meet every comparator row on the schematic, and a
redraw from shared-diffusion rows with fewer tracks.

### 46. Offset of the extracted comparator from uneven wiring

Cause: the compact latch put cross_p and cross_n on opposite track levels of
its two rows, so cross_n carried 5.30 fF and cross_p 5.13 fF. The extracted
latch then had a systematic offset of 0.3 to 0.4 mV at the top plates, and
`comp_dynamics` at ff_hot decided its -0.16 mV step the wrong way and measured
no resolution time. When the latch was mended, the preamplifier's own outputs
(9.14 and 8.53 fF) showed an offset of 0.10 to 0.16 mV, which the latch's
opposite offset had hidden.

Fix: both leaves are redrawn as mirror images about their axis, with the
matched pairs in common centroid with dummies and each pair of nets crossing
once on the axis, and short stubs even the last few tenths of a femtofarad
(side_p 2.393 and side_n 2.397 fF, outp 4.920 and outn 4.916 fF). Shared
placement code is in `layout/leaf_place.py`. With both leaves extracted
every comparator row is met at tt, ss_cold and ff_hot.

### 47. The array's DNL from uneven unit wiring

Cause: with no mismatch draw the extracted array's DNL was 0.18 LSB at tt and
0.20 LSB at ff_hot. The bar over the middle row added 0.068 fF to each unit
on that row, the end rows lacked 0.036 to 0.055 fF, and a dummy shorted to the
top plate put 0.757 fF on one unit. A first mend with a bar over the top row
raised the DNL to 0.25 LSB, because the shorted dummy had hidden the outer
columns' deficit.

Fix: the bar moved over the top dummy row, the strips run on over the end
rows, the last column's strip is wider and the bottom strips are trimmed to
pair the top row. Units now carry 0.271 to 0.328 fF against 0.300 fF inside,
and the nominal DNL reads 0.045, 0.044 and 0.050 LSB at tt, ss_cold and ff_hot
(`dac_lin_nominal` on the extracted array). The bar over the vss dummies adds
8.8 fF of top-plate parasitic, which stays under its 2 % row.
