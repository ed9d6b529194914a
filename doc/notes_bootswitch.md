# Bootstrapped switch layout notes

The switch is drawn by `layout/bootswitch.tcl`, which `make layout` runs in
Magic with the schematic's netlist. The script reads every device size from
that netlist and states the wiring itself, so a slip in either one shows up in
LVS. The transistors come from the kit's Magic generator and stand in one row
with their gates up. Drain and source drop to Metal1 pads below the row, gates
rise to pads above it, and every pad reaches its net's Metal3 track through a
Metal2 stub. The four capacitors are painted as in the DAC array (mimcc over a
Metal5 bottom plate, top plate on TopMetal1) over the channel of tracks and
reach their tracks on Metal4.

The PMOS devices sit in three wells of their own, each tied by an n-tap to its
body net: `top` (Mtop, Mtop_off, Mcharge), `pgate` (Mkick) and `vdda` (Mlift,
Mdelay_p). Wells of different nets are 2.4 um apart with a substrate tie
between them. A tie ring on vss runs below and above the row, so every NMOS
lies within a few microns of a tie. The only vdda diffusion inside the `top`
well is the source of Mcharge, which the schematic puts there.

| Port | Layer | Net |
|---|---|---|
| vin | Metal1 | drain bar of Mswitch |
| vout | Metal2 | source bar of Mswitch |
| smp, smp_b, vdda, vss | Metal3 | their tracks, left end |
| clk | Metal3 | a short track with no device, as the switch leaves it unused |

The inner nets gate, top, bottom, pgate, mid and late are labelled on their
tracks, so a probe finds them under a layout fault.

To add devices, for example two inverters on vdda that drive the lower plate
of Ckick, you add their lines to the row list (an NMOS beside the others and
the PMOS in the `vdda` well), add the new net to the track list and change the
bottom net of Ckick. The sizes come from the netlist once the schematic has
them.

## Sign-off

`signoff/bootswitch.toml` holds the leaf alone with its layout extracted with
capacitances only. Its one row, `switch_ron`, reads the largest Ron over vin
0.2 to 1.0 V in the first track of the converter's switch bench, cut short to
9.5 us (`benches/bootswitch_ron.sp`, about 3 s a corner).

| Corner | Schematic (ohm) | Extracted layout (ohm) |
|---|---|---|
| tt | 156.6 | 242.2 |
| ss_cold | 219.7 | 476.4 |
| ff_hot | 146.2 | 195.7 |

The extracted figures come from `signoff run signoff/bootswitch.toml`, the
schematic ones from `signoff sim signoff/bootswitch.toml switch_ron --corner C
--schematic`. The row is missed at ss_cold and stands in `signoff/pending`
(note 5).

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

## Converter benches on the extraction

The converter's switch benches were run at tt on the extracted switch through a
scratch copy of `signoff/pot_radix.toml` with the switch's layout key added
(`signoff sim CONFIG bootswitch --corner tt`, likewise `bootswitch_leak`), and
on the schematic through `signoff/pot_radix.toml` itself. The scratch copy is
not kept, and the other corners were not run.

| Figure | Schematic | Extracted layout | Limit |
|---|---|---|---|
| ron_max_ohm | 156.55 | 241.63 | at most 300 |
| injection_lsb | 0.064 | 0.493 | at most 1 |
| droop_lsb | 0.0062 | 0.0065 | at most 0.2 |
| energy_pj | 0.177 | 0.446 | at most 2 |
| stress_margin_v | 0.0128 | 0.0125 | at least 0 |
| junction_margin_v | -0.139 | -0.176 | at least 0 |
| long_track_error_mv | 0.134 | 0.869 | at most 1.56 |
| boost_start_v (leak bench) | 1.140 | 0.959 | |
| boost_end_v (leak bench) | 0.916 | 0.849 | |
| long track stress_margin_v | 0.038 | 0.012 | at least 0 |
| long track junction_margin_v | -0.181 | -0.225 | at least 0 |
