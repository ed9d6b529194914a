# Bootstrapped switch layout notes

The switch is drawn by `layout/bootswitch.tcl`, which `make layout` runs in
Magic with the schematic's netlist. The script reads every device size from
that netlist and states the wiring itself, so a slip in either one shows up in
LVS. The transistors come from the kit's Magic generator and stand in one row
with their gates up. Drain and source drop to Metal1 pads below the row and
gates rise to pads above it. Most pads reach their net's Metal3 track in the
channel above the row through a Metal2 stub. The tracks are packed. Each net,
in the order of the track list, takes the lowest track that it can share with
the nets already placed, so a local net such as kick_b runs next to the row
with short stubs. An NMOS source on vss drops on Metal1 straight to the tie
ring below the row and needs no stub. Cboot, Cbottom, Cmid and Cdelay are
painted as in the DAC array (mimcc over a Metal5 bottom plate, top plate on
TopMetal1) over the channel and reach their tracks on Metal4. The TopMetal1 of
each plate reaches its Metal5 island through a tab 1.64 um wide, not across
the whole plate, to keep the top plate's edge off the tracks below.

Pgate and kick stay off the channel, because the kick at the start of hold
flips the bootstrap latch only if little capacitance dilutes it (note 6).
Pgate runs on a short Metal2 bar just below the row. Kick runs on a wider
Metal3 bar over it and on a Metal1 strip under it, so most of the bar's own
capacitance couples to kick, which moves with pgate at the hold edge, and not
to the substrate. Ckick hangs below the bar with its top plate island at the
bar's left end and its bottom plate riser at the right.

The PMOS devices sit in three wells of their own, each tied by an n-tap to its
body net: `top` (Mtop_off, Mtop, Mcharge), `pgate` (Mkick) and `vdda` (Mkick_p,
Mbuffer_p, Mlift, Mdelay_p). The `pgate` well stands 1.2 um from Mclamp and
1.8 um from the `top` well with no tie between them, to keep pgate short. The
other wells are 2.4 um from their neighbours with a substrate tie between
them. A tie ring on vss runs below and above the row, so every NMOS lies
within a few microns of a tie. A tap is joined on Metal1 to the source pad of
its own net where one stands next to it. The only vdda diffusion inside the
`top` well is the source of Mcharge, which the schematic puts there.

| Port | Layer | Net |
|---|---|---|
| vin | Metal1 | drain bar of Mswitch |
| vout | Metal2 | source bar of Mswitch |
| smp, smp_b, vdda, vss | Metal3 | their tracks, left end |
| clk | Metal3 | a short track with no device, as the switch leaves it unused |

The inner nets gate, top, bottom, mid, late and kick_b are labelled on their
tracks and pgate and kick on their bars, so a probe finds them under a layout
fault.

To add a device, you add its line to the row list (an NMOS between wells, a
PMOS inside the well of its body net) and its new nets to the track list, or to
the bar list for a net that must stay off the channel. The sizes come from the
netlist once the schematic has them.

## Sign-off

`signoff/bootswitch.toml` holds the leaf alone with its layout extracted with
capacitances only. Its one row, `switch_ron`, reads the largest Ron over vin
0.2 to 1.0 V in the first track of the converter's switch bench, cut short to
9.5 us (`benches/bootswitch_ron.sp`, about 3 s a corner).

| Corner | Schematic (ohm) | Extracted layout (ohm) |
|---|---|---|
| tt | 155.4 | 172.1 |
| ss_cold | 220.4 | 256.0 |
| ff_hot | 145.3 | 156.2 |

The extracted figures come from `signoff run signoff/bootswitch.toml` (SIGNOFF
PASS with the sizes of commit 420fa1d), the schematic ones from `signoff sim
signoff/bootswitch.toml switch_ron --corner tt,ss_cold,ff_hot --schematic`.

## Notes

### 1. Mswitch drawn with 1 um fingers

The first extraction did not match: two source columns of Mswitch were open
and the device had 1 um fingers. The finger width was computed as `6 / 4` in
Tcl, which divides integers. Fix: the sizes are read as doubles.

### 2. Metal1 notch under the gate pads

Magic's full rules flagged Metal1 spacing (M1.b) between the gate bar of each
device and its Via1 pad, which were joined by a narrower neck and left a
0.12 um notch. Fix: one 0.3 um rectangle runs from the gate contact through
the pad.

### 3. Vias off the 5 nm grid

Via1 and Via2 came out 0.195 um wide (V1.a, V2.a) because the script took the
centre of each one-grid label box, which lies half a grid step off. Fix: the
terminals are read at the labels' lower-left corners and every edge is rounded
to 5 nm.

### 4. Long Via1 rectangles on the switch sources

A single Via1 rectangle along each 1.5 um source column of Mswitch gave Metal2
enclosure errors (M2.c1) in Magic's rules. Fix: single vias on a 0.42 um pitch.

### 5. Ron on the extracted layout misses at ss_cold

Cause: at the start of track Ckick kicks pgate down, Mtop then lifts the gate
to the top plate, and Mtop_off pulls pgate back up until the gate is high. With
the wiring's capacitance on pgate, gate and top this race is lost at ss_cold.
The gate then rises slowly, Mcharge stays on while the bottom plate rises, and
the capacitor gives up part of its charge to vdda. At ss_cold, 50 ns into the
first track at vin 0.2 V, the capacitor holds 0.88 V on the extraction against
1.04 V on the schematic, and the largest Ron grows from 220 to 476 ohm.

Runs of the leaf's bench at ss_cold on scratch copies of the netlists (the
extraction of attempt 3 below), not kept, show how close to the edge the
schematic is:

| Netlist | Ron (ohm) |
|---|---|
| schematic | 219.7 |
| schematic, 7 fF more from pgate to vss | 220.6 |
| schematic, 8.5 fF more from pgate to vss | 352.1 |
| extraction without its wiring capacitance | 218.0 |
| extraction without the wiring on pgate | 253.7 |
| extraction with the wiring on pgate at 30 % (2.5 fF) | 436.7 |
| extraction with the wiring on gate, pgate and top at 40 % | 384.2 |
| extraction with Ckick at 5.5 x 5.5 um | 256.0 |

Attempts in layout, measured at ss_cold on the extraction (the first by
`signoff run signoff/bootswitch.toml`, the others by `signoff sim
signoff/bootswitch.toml switch_ron --corner ss_cold`):

1. Tracks in the order gate, pgate, bottom at 0.6 um pitch, stubs 0.35 um
   from the device columns: 500 ohm.
2. Tracks in the order gate, top, pgate at 1.0 um pitch, stubs 0.6 um from the
   device columns: 464 ohm (gate 9.3 fF and pgate 11.2 fF of wiring).
3. The pgate track nearest the row, away from gate, top and bottom, the pgate
   devices side by side with Mkick's well, and Ckick placed over them:
   476 ohm (pgate 8.5 fF, of which 1.2 fF to smp_b, and gate 11.3 fF).

Even the shortest pgate wiring that the cell allows (Ckick's plate connection
and five device terminals) is above the few femtofarads that the last table
allows, so this is not closed in layout. A larger Ckick closes it (256 ohm at
ss_cold), but on the schematic at tt Ckick at 5.5 um moves the converter's
`switch_stress` from 0.013 V to -0.045 V (`signoff sim` of `bootswitch` on a
scratch configuration), so the change belongs to the switch's design and is
not made here.

Notes 6 to 8 take this up again for the switch with its own kick driver.

### 6. The extracted switch does not open on the kick

Cause: in the switch with its own kick driver, Mbuffer_p and Mbuffer_n invert
smp_b into kick_b, and Mkick_p and Mkick_n drive kick onto Ckick. At the start
of hold the kick must lift pgate far enough above the bottom plate, and for
long enough, that Mclamp pulls the gate down before the kick drains away. At
a low input Mfollow drains it into the bottom plate. At a high input Mkick
turns on again once pgate rises a threshold above smp_b. Every femtofarad on
pgate cuts the kick, and the wiring on gate and kick_b slows the turn-off.
When the latch does not flip, `late` opens the switch about 13 ns later with
the gate still boosted. The sample then moves by up to a few LSB, and at
ss_cold Mguard sees 1.5 V as mid is emptied under the boosted gate.

Scratch runs on the first extraction with its wiring scaled per net showed
that kick_b (8.9 fF, on the ninth track of the channel) mattered most, and
that the bench met its rows at the three corners with every net's wiring at
half. Attempts in layout, with the first sizes of the kick driver (Ckick
4.0 um, Cbottom 5 um):

1. A compact redraw: pgate and kick on short bars below the row, Ckick under
   the pgate devices, the `pgate` and `top` wells joined without a tie. It
   passed sign-off's DRC and LVS.
2. Tracks packed from the row upward (kick_b first, beside the gate track), and
   NMOS sources on vss tied straight down to the ring.
3. Stubs 0.45 um from the device columns and 1.2 um between devices, ports
   labelled where their tracks start, smp and smp_b lower in the channel. Late
   then coupled to smp 0.95 fF (0.50 fF before), which ate the stress margin
   at ff_hot.
4. Kick on Metal3 over the pgate bar and on Metal1 under it, Ckick's island at
   the bar's left end, TopMetal1 tabs 1.64 um wide on every plate. Pgate's
   coupling to kick grew from 0.9 to 1.9 fF and its coupling elsewhere fell by
   about 0.35 fF.
5. Stub spacing of attempt 2 restored, ports back to the left edge, smp_b
   between vdda and vss so that it does not run beside smp.

| Layout | pgate | kick | gate | top | kick_b | injection (LSB) | stress margin (V) |
|---|---|---|---|---|---|---|---|
| 1 | 5.69 | 4.29 | 8.27 | 10.67 | 8.89 | 2.06, 0.30, 3.60 | -0.141, -0.318, +0.025 |
| 2 | 5.70 | 4.25 | 8.51 | 10.40 | 3.49 | 1.54, 0.29, 0.69 | -0.135, -0.321, +0.013 |
| 3 | 5.75 | 4.14 | 8.79 | 10.29 | 3.60 | 1.81, 0.30, 0.69 | -0.138, -0.325, +0.0003 |
| 4 | 6.45 | 8.79 | 8.88 | 9.63 | 3.61 | 1.90, 0.23, 0.71 | -0.139, -0.328, -0.00005 |
| 5 | 6.44 | 9.15 | 8.62 | 9.75 | 3.49 | 1.69, 0.33, 0.73 | -0.145, -0.325, +0.013 |

The net columns give each net's wiring capacitance in fF from `signoff
extract` on a scratch copy of `signoff/pot_radix.toml` with a layout key for
the switch (parasitics "c"), not kept. In attempts 4 and 5, 1.9 and 2.0 fF of
pgate's total couple to kick. The bench figures are from the `bootswitch`
bench on the extraction at tt, ss_cold and ff_hot. Attempt 1 was run by
`signoff sim` on the scratch copy, attempts 2 to 5 by ngspice on that run's
deck with the new extraction in its cells file. Injection must stay at most
1 LSB and the stress margin at least 0 V. Every attempt misses at tt and
ss_cold, where the latch does not flip, and stays within about 0.013 V of the
stress limit at ff_hot.

Layout alone does not close this. Pgate keeps about 4.4 fF of wiring to nets
other than kick (pads, vias, the gate drops of Mtop and Mclamp and the edge of
Ckick's top plate), and gate about 8.6 fF, against none on the schematic.
Attempt 5 is kept.

### 7. Size attempt 1: a larger kick that the track start tolerates

Cause: the schematic's kick is already as large as the start of track allows.
A larger Ckick alone kicks pgate below the bottom plate at the start of track,
so Mtop sees more than vdd + 0.1 V, and lifts the bottom plate past vdd +
0.1 V at the hold edge at ss_cold. Scratch runs of the `bootswitch` bench at
tt, ss_cold and ff_hot on copies of the netlists, not kept:

| Change | Netlist | injection (LSB) | stress margin (V) |
|---|---|---|---|
| Ckick 4.5 um | extraction of layout 3 | 1.00, 0.91, 0.49 | +0.017, +0.032, +0.0002 |
| Ckick 4.5 um | schematic | 0.31, 0.26, 0.26 | +0.020, -0.006, +0.035 |
| Ckick 5 um, Mfollow L 0.3 um | extraction of layout 5 | 0.48, 0.61, 0.37 | +0.029, +0.044, +0.013 |
| Ckick 5 um, Mfollow L 0.3 um | schematic | 0.25, 0.21, 0.25 | -0.034, -0.023, -0.026 |
| and Mkick_n L 0.5 um, Cbottom 6.5 um | extraction of layout 5 | 0.47, 0.51, 0.38 | +0.030, +0.046, +0.011 |
| and Mkick_n L 0.5 um, Cbottom 6.5 um | schematic | 0.25, 0.23, 0.26 | +0.035, +0.032, +0.023 |
| the same with 1.5 fF more on pgate | extraction of layout 5 | 0.48, 9.36, 0.38 | +0.024, -0.298, +0.005 |
| Ckick 5.5 um, Cbottom 7 um, both lengths, 1.5 fF more on pgate | extraction of layout 5 | 0.46, 0.46, 0.39 | +0.031, +0.046, +0.016 |

Fix: Ckick 4.0 to 5.5 um, so that the kick holds through the extraction's
wiring with 1.5 fF to spare. Mfollow L 0.13 to 0.3 um, so that the kick
outlasts it at a low input. Mkick_n L 0.13 to 0.5 um, so that kick falls slowly
at the start of track and Mkick keeps pgate near the bottom plate. Cbottom 5
to 7 um, so that the bottom plate stays within vdd + 0.1 V at the hold edge.
On the extraction of layout 4 a longer Mfollow alone (0.5 um) flipped the
latch at tt but not at ss_cold, where Mkick drains the kick. On the extraction
of layout 3 a wider Mclamp (1.5 um) slowed the start of track (Ron 248 ohm at
tt).

Result, from `signoff sim` of `bootswitch`, `bootswitch_leak` and
`bootswitch_startup` at tt, ss_cold and ff_hot on `signoff/pot_radix.toml`
(schematic) and on the scratch copy with the layout key (extracted layout 5):

| Figure | Schematic | Extracted |
|---|---|---|
| switch_ron (ohm) | 155.1, 219.6, 145.3 | 171.0, 253.3, 155.8 |
| switch_injection (LSB) | 0.247, 0.238, 0.262 | 0.460, 0.462, 0.392 |
| switch_energy (pJ) | 0.239, 0.181, 0.915 | 0.407, 0.316, 1.112 |
| switch_stress (V) | +0.030, +0.039, +0.034 | +0.032, +0.042, +0.017 |
| switch_first_sample (mV) | 0.404, 0.385, 0.427 | 0.811, 0.832, 0.652 |
| switch_startup_stress (V) | +0.013, +0.016, +0.033 | +0.034, +0.039, +0.016 |
| switch_long_track (mV) | 0.304, 0.304, 0.475 | 0.465, 0.586, 0.371 |
| switch_long_track_stress (V) | +0.050, +0.054, +0.034 | +0.032, +0.046, +0.016 |

The extraction misses `switch_first_sample` at tt and ss_cold (limit 0.78 mV).
Droop at ff_hot (0.258 LSB on the schematic, 0.234 LSB extracted) and the
junction rows are missed as on the original schematic.

### 8. Size attempt 2: a faster kick for the first sample

Cause: at the first hold after power-up the logic's smp_b edge is slow, and
the extracted switch opens later after it than the schematic does, so the
kick's charge on the bottom plate reaches the input and the output while the
switch is still on. Each side then samples 1.1 to 1.5 mV higher than on the
schematic, the low input more than the high one. Scratch runs of the start-up
deck cut at 11 us on the extraction put 0.47 mV of the 0.81 mV at tt on the
extraction without its wiring, and 0.06 to 0.14 mV each on the wiring of
gate, kick, vout, top, pgate, vin and kick_b. Mkick_p at 1.5 um gave 0.72 mV,
at 2 um with Mbuffer_n at 0.3 um 0.66 mV.

Fix: Mkick_p 1.0 to 2.0 um and Mbuffer_n 0.15 to 0.3 um, so that kick rises
sooner after smp_b. Figures in the next section. Every row that the schematic
meets is now met by the extraction at tt, ss_cold and ff_hot.

## Converter benches on the drawn switch

The three switch benches were run by `signoff sim CONFIG BENCH --corner C -j 1`
at tt, ss_cold and ff_hot with the sizes of commit 420fa1d, on
`signoff/pot_radix.toml` (schematic) and on a scratch copy of it with a layout
key for the switch (extracted layout 5, capacitance only), not kept.

| Figure | Limit | Schematic tt | ss_cold | ff_hot | Extracted tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| switch_ron (ohm) | at most 300 | 155.4 | 220.4 | 145.3 | 172.1 | 256.1 | 156.2 |
| switch_injection (LSB) | at most 1 | 0.239 | 0.230 | 0.264 | 0.384 | 0.356 | 0.365 |
| switch_droop (LSB) | at most 0.2 | 0.0060 | 0.0037 | 0.258 | 0.0175 | 0.0080 | 0.233 |
| switch_energy (pJ) | at most 2 | 0.253 | 0.191 | 0.989 | 0.418 | 0.324 | 1.184 |
| switch_stress (V) | at least 0 | +0.027 | +0.038 | +0.040 | +0.027 | +0.031 | +0.010 |
| switch_junctions (V) | at least 0 | -0.155 | -0.149 | -0.176 | -0.185 | -0.165 | -0.203 |
| switch_first_sample (mV) | at most 0.78 | 0.385 | 0.364 | 0.431 | 0.671 | 0.637 | 0.615 |
| switch_startup_stress (V) | at least 0 | +0.009 | +0.014 | +0.025 | +0.029 | +0.029 | +0.011 |
| switch_startup_junctions (V) | at least 0 | -0.466 | -0.605 | -0.364 | -0.479 | -0.600 | -0.372 |
| switch_long_track (mV) | at most 1.56 | 0.294 | 0.282 | 0.529 | 0.409 | 0.422 | 0.150 |
| switch_long_track_stress (V) | at least 0 | +0.055 | +0.043 | +0.050 | +0.027 | +0.042 | +0.009 |
| switch_long_track_junctions (V) | at least 0 | -0.239 | -0.147 | -0.707 | -0.237 | -0.164 | -0.631 |

Droop at ff_hot and every junctions row are missed on the schematic as well,
for the reasons in `signoff/pending`. The thinnest margins on the extraction
are the stress rows at ff_hot: 0.010 V in `bootswitch`, set by Mdischarge as
mid rises above vdda and late falls below vss at the hold edge, and 0.009 V
after the long track.

Wiring capacitance of the inner nets in the extraction of layout 5 with these
sizes (`signoff extract`, fF):

| Net | Total | To kick | To vss |
|---|---|---|---|
| pgate | 6.76 | 2.13 | 2.57 |
| kick | 9.73 | | 5.87 |
| gate | 9.13 | 0.36 | 2.61 |
| top | 10.07 | 0.38 | 3.80 |
| kick_b | 3.79 | 0.11 | 1.53 |

Before the redraw, pgate carried about 8.8 fF and gate and top about 11 fF
each (an earlier extraction, not rerun here).

## Crossings on the extraction

The three switch benches were run on the extracted switch (layout 5, sizes of
commit 420fa1d) at the five crossings by `signoff sim CONFIG BENCH --corner C
-j 1`, with CONFIG a scratch copy of `benches/crossings.toml` with a layout
key for the switch, not kept. The schematic was not rerun at the crossings.
The limits are those of the sign-off rows, and a crossing is judged outside
CI.

| Figure | Limit | slow_cold_high | slow_hot_low | fast_hot_low | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|
| switch_ron (ohm) | at most 300 | 143.8 | 271.0 | 218.5 | 273.5 | 150.8 |
| switch_injection (LSB) | at most 1 | 0.448 | 0.368 | 0.281 | 0.440 | 0.298 |
| switch_droop (LSB) | at most 0.2 | 0.010 | 0.006 | 0.225 | 0.007 | 0.210 |
| switch_energy (pJ) | at most 2 | 0.496 | 0.329 | 0.802 | 0.307 | 1.215 |
| switch_stress (V) | at least 0 | +0.023 | +0.034 | +0.020 | +0.022 | +0.019 |
| switch_junctions (V) | at least 0 | -0.197 | -0.175 | -0.179 | -0.176 | -0.192 |
| switch_first_sample (mV) | at most 0.78 | 0.777 | 0.649 | 0.482 | 0.802 | 0.505 |
| switch_startup_stress (V) | at least 0 | +0.026 | +0.035 | +0.017 | +0.018 | +0.020 |
| switch_startup_junctions (V) | at least 0 | -0.603 | -0.502 | -0.363 | -0.586 | -0.387 |
| long reset error (mV) | none | 0.801 | 0.676 | 0.503 | 0.862 | 0.514 |
| switch_long_track (mV) | at most 1.56 | 0.455 | 0.321 | 91.201 | 0.555 | 0.010 |
| switch_long_track_stress (V) | at least 0 | +0.023 | +0.034 | +0.026 | +0.036 | +0.019 |
| switch_long_track_junctions (V) | at least 0 | -0.212 | -0.195 | -0.657 | -0.169 | -0.667 |

The long reset error is printed by the start-up deck and has no row.

Misses at the crossings, with their causes:

| Crossing | Figure | Cause |
|---|---|---|
| ss_bcs_cold | switch_first_sample 0.802 mV | the kick's disturbance of note 8 on the slowest logic edge, although the latch flips (injection 0.44 LSB in `bootswitch`) |
| fast_hot_low, ff_wcs_hot | switch_droop 0.225 and 0.210 LSB | leakage of the held plate through the 6 um main device, as at ff_hot |
| fast_hot_low | switch_long_track 91.2 mV | after 1 ms of track the boost has leaked away (86.2 mV on the schematic with the earlier sizes, as the open items record) |
| every crossing | the three junction rows | as at the sign-off corners |

At slow_cold_high the first sample meets its row by 0.003 mV only.

