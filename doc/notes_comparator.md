# Comparator layout notes

The preamplifier and the latch are drawn by `layout/preamp.tcl` and
`layout/latch.tcl`. Each finger is its own instance of the kit's Magic
generator. Sizes and finger counts are read from the schematic's netlist, and
the script stops when a device's drawn fingers differ from its `ng`.

In the preamplifier the fingers are placed in rows. The S/D terminals drop to
Metal2 tracks below their row and the gates rise to Metal2 tracks above it.
Nets that leave a row run on Metal3 spines at the left, where the ports are
labelled.

The latch is drawn as two rows, the NMOS row at the bottom and the PMOS row
over it drawn upside down, so the gates of both rows face one channel between
them and the S/D terminals go to tracks on the outer sides. The axis is
x = 0, between the two fingers of the clock inverter (M1 and M2), and the
right half is the mirror image of the left with every p net exchanged for its
n net. The p side (cross_p, side_p, outp) is left of the axis. From the axis
outwards each row holds the clock inverter, the NOR devices gated by the
outputs, those gated by the cross nodes, the cross pair, the resets, the input
pair and the tail switch. Supply terminals go straight to the tap strips. The
gates of both rows share the Metal2 tracks of the channel, ordered so that no
NMOS gate stub meets a PMOS stub of another net. Tracks are packed side by
side where their spans clear each other, and a net on more than one group of
tracks is joined by a Metal3 riser. Ports are labelled on their riser, or on
their only track.

| Leaf | Matched devices | Arrangement |
|---|---|---|
| preamp | M1/M2, 2 fingers of 3 um x 1 um a side | dummy A B B A dummy, drains of each group facing |
| latch | M4/M5, 2 fingers of 0.2 um x 0.5 um a side | M4's two fingers side by side left of the axis and M5's their mirror image on the right, no dummies (the edge fingers are mirror images) |
| latch | M6/M7 and M8/M9, 1 finger of 0.3 um a side | mirrored about the axis, no dummies |

The latch's input pair has `ng=2` in its schematic to match the drawn
fingers. The cross pairs keep one finger a side, because their offset is
divided by the preamplifier's gain.

## Figures

The leaf figures below come from `signoff run signoff/preamp.toml` and
`signoff run signoff/latch.toml` on the extracted layouts, and from
`signoff sim signoff/latch.toml latch_energy --corner C --schematic` (likewise
for the preamplifier) on the schematics. Both leaf benches carry the 2 fF a
side of the preamplifier-to-latch route that the core estimates.

| Row | tt | ss_cold | ff_hot | Limit | Source |
|---|---|---|---|---|---|
| preamp_energy | 0.209 pJ | 0.170 pJ | 0.254 pJ | 0.3 pJ | extracted preamp |
| preamp_energy | 0.192 pJ | 0.156 pJ | 0.233 pJ | 0.3 pJ | schematic |
| latch_energy | 0.0615 pJ | 0.0476 pJ | 0.0981 pJ | 0.1 pJ | extracted latch (attempt 7) |
| latch_energy | 0.0327 pJ | 0.0240 pJ | 0.0617 pJ | 0.1 pJ | schematic (attempt 7 sizes) |

The leaf areas are 568.1 um2 for the preamplifier and 305.9 um2 for the
latch, and the extracted wiring 29.7 fF and 27.8 fF (figures of the same
runs). The bench's second decision (0.16 mV after -10 mV) flips the outputs on
the schematic and on the extracted latch, read as `v(outp)` at 0.95 us and
1.4 us in copies of signoff's ff_hot run decks run by hand with ngspice. A
latch that decides the other way reads far less (attempt 6).

## Converter rows

The converter's comparator rows were rerun on the attempt 7 sizes with
`signoff sim signoff/pot_radix.toml BENCH --corner C -j 1` for the benches
comp_dynamics, comp_noise and comp_offset at tt, ss_cold and ff_hot. That
configuration has no layout key for either leaf, so these runs simulate the
schematics. The same benches were then run with a scratch copy of the
configuration under `build/` that adds layout keys for preamp and latch
(`parasitics = "c"`, as for dac_array and bpdrv), so both leaves are
extracted. comp_offset takes the 30 mismatch samples of its row at each
corner, and the row judges their sigma.

| Row | Limit | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted | ff_hot schematic | ff_hot extracted |
|---|---|---|---|---|---|---|---|
| comparator_resolution | 200 ns | 16.39 ns | 21.86 ns | 23.75 ns | 31.72 ns | 11.72 ns | not measured (wrong decision) |
| preamp_energy | 0.3 pJ | 0.1923 pJ | 0.2107 pJ | 0.1560 pJ | 0.1715 pJ | 0.2335 pJ | 0.2555 pJ (run voided) |
| latch_energy | 0.1 pJ | 0.0330 pJ | 0.0631 pJ | 0.0240 pJ | 0.0481 pJ | 0.0637 pJ | 0.1033 pJ (run voided) |
| comparator_kickback | 156 uV | 6.53 uV | 6.41 uV | 0.76 uV | 0.75 uV | 41.25 uV | 40.50 uV (run voided) |
| comparator_noise (estimate from .noise) | 500 uV | 155.3 uV | 142.6 uV | 103.3 uV | 99.7 uV | 228.7 uV | 199.7 uV |
| comparator_offset, sigma of 30 samples | 6 mV | 2.68 mV | 2.45 mV | 2.43 mV | 2.23 mV | 2.99 mV | 2.63 mV |
| comparator_offset, mean of the samples | | 0.35 mV | 0.09 mV | 0.52 mV | 0.24 mV | 0.27 mV | -0.19 mV |

Every row is met on the schematic. On the extracted comparator two met rows
miss at ff_hot, so the layout keys were not added to `signoff/pot_radix.toml`
and the converter still simulates both leaves as schematics.

- comparator_resolution. The bench's third decision (-0.16 mV, 0.1 LSB)
  goes the wrong way, so `resolve_down` finds no edge and signoff voids the
  run. The figures marked as voided above are read from its log.
- latch_energy. The second decision draws 0.1033 pJ against 0.1 pJ. The
  leaf's own bench reads 0.0981 pJ on the same extracted latch, because there
  the clock inverter drives one comparator and the preamplifier is a
  schematic. With the schematic preamplifier in comp_dynamics the latch reads
  0.1002 pJ, so about 0.002 pJ comes from the bench's clock, which also drives
  the two kickback comparators, and 0.003 pJ from the extracted
  preamplifier's slower outputs.

The wrong decision comes from the extracted latch. The runs below are copies
of signoff's ff_hot comp_dynamics decks, run by hand with ngspice, with the
third step changed and `v(outn)` read at 2.4 us.

| Leaves extracted | Third step, decision right | Third step, decision wrong |
|---|---|---|
| preamp only | -0.16, -0.05, 0 mV | none tried |
| latch only | -0.4, -0.5, -1, -2 mV | -0.16, -0.2, -0.25, -0.3 mV |
| both | -0.3, -0.4, -0.5 mV | -0.16 mV |
| latch only, cross nodes balanced | -0.16, -0.1, -0.05 mV | none tried |

The extracted latch alone therefore holds a systematic offset between 0.3
and 0.4 mV at the top plates at ff_hot, where the preamplifier's gain is
lowest (4.7 in the noise bench, against 6.6 at tt and 9.6 at ss_cold). Its
cross nodes are not balanced. cross_n carries 5.30 fF of wiring and cross_p
5.13 fF, of which 1.63 fF against 1.44 fF goes to vss and 0.61 fF against
0.71 fF to vdda. The S/D tracks of the cross pair take two levels in each
S/D group, in the opposite order in the two groups (the script's log in
`build/layout/latch.log` lists cross_p on level 1 and cross_n on level 2 of
n_sd, and the reverse in p_sd), so cross_n lies nearer the vss tap strip and
cross_p nearer the vdda strip, each with other neighbours. The last row of
the table adds to each cross node the Cw elements that its mirror image has
and it lacks (0.50 fF in 11 capacitors, the largest 0.18 fF from cross_p to vss
and 0.11 fF from cross_n to vdda), and the offset falls under 0.05 mV. The
outputs (outn 0.31 fF more to vss, outp 0.23 fF more to tail) do not set the
decision, because balancing them alone leaves it wrong at -0.16 mV. That run
still reads 0.1034 pJ for the latch, so a balanced draw alone does not bring
latch_energy back under 0.1 pJ in the converter's bench.

The offset rows stay met on the extraction. A shift of 0.3 mV is below what
comp_offset resolves, because its ramp moves 0.75 mV a decision near zero and
the mean of 30 samples carries about 0.5 mV of spread. No row was mended: the
layout would have to be redrawn with the cross nodes balanced, and the latch
energy in the converter's bench brought under 0.1 pJ as well.

## Attempts

1. Preamplifier, first draw. Magic's full rules found Metal2 and Metal3 pieces
   under the minimum area (0.144 um2) and TopVia1 enclosed by only 0.19 um of
   TopMetal1 (TV1.d, 0.32 um). Tracks and spines are now at least 0.6 um long,
   the tap landing pads 0.6 um, and the TopMetal1 link runs 0.39 um past its via.
2. Preamplifier, LVS. The ports inp, outn and vss were shorted. The loop
   skipped the step to the next slot after a dummy, so each dummy sat under the
   next finger. The step now comes before the dummy branch.
3. Preamplifier, balance. The first clean extraction put 4.67 fF from outn to
   vss against 2.18 fF from outp, and 1.18 fF from clk to outp against 0.22 fF
   to outn. The tracks are now ordered with the shared net (source, vss, vdda)
   between the two sides, the dummies take their S/D up to the gate track,
   the first finger of each ABBA group is flipped so the drains face each other,
   and the output spines sit first, away from the rest. The extraction now
   gives 6.86 fF of wiring on outn and 6.24 fF on outp outside their mutual
   2.29 fF. The 0.6 fF left is about 1 % of the output node and was not
   simulated as an offset.
4. Latch, first draw. Act.d and M1.b errors came from input fingers drawn at
   the minimum width. `1 / 2` in Tcl is integer division, so w=1 with ng=2 gave
   a zero finger width, which the generator raised to 0.15 um. The width is now
   divided as a double.
5. Latch, energy. The extracted latch reads 0.130 pJ at ff_hot against 0.1 pJ
   (0.088 pJ on the schematic with the same bench). The cross nodes carry 22 to
   25 fF of wiring, about 5 fF of it to each other and 7 fF to vss, because they
   appear in five rows joined by spines about 35 um long. A wider spine pitch
   (1.2 um), a wider track pitch (0.8 um) and a row order that keeps the cross
   nets' rows together gave 0.128 pJ only. The fix that remains is a compact
   latch with the cross pairs, their resets and the NOR inputs in two abutting
   rows joined by local Metal1 and Metal2, with no spine for the cross nodes.
6. Latch, compact redraw. The latch is now the two rows described above.
   `signoff extract signoff/latch.toml latch` and the sum of the Cw elements
   on each net of `build/extracted/latch.spice` give the wiring below. Both
   columns include the capacitance between the cross nodes.

   | Net | Attempt 5 | Attempt 6 |
   |---|---|---|
   | cross_p | 24.69 fF | 4.81 fF |
   | cross_n | 21.68 fF | 4.79 fF |
   | cross_p to cross_n | 5.08 fF | 1.28 fF |
   | clk_b | 10.66 fF | 7.03 fF |
   | outp, outn | 14.21 fF, 12.10 fF | 7.70 fF, 8.19 fF |
   | side_p, side_n | 14.05 fF, 12.47 fF | 6.04 fF, 8.18 fF |
   | tail | 5.43 fF | 7.07 fF |

   `signoff run signoff/latch.toml` passes DRC and LVS and reads 0.0878 pJ at
   tt, 0.0695 pJ at ss_cold and 0.1333 pJ at ff_hot, so the row is still
   missed. The figure of attempt 5 was lower because that layout decided the
   wrong way. With `v(outp)` read at 1.4 us in copies of signoff's ff_hot run
   deck, run by hand with ngspice, the attempt 5 latch kept outp low for the
   second decision, and still did with the second step at +3 mV, which puts
   its offset above 3 mV at the top plates. That deck reads 0.1386 pJ at +3 mV
   and 0.1228 pJ at -3 mV on the attempt 5 latch, against 0.1507 pJ and
   0.1029 pJ on the attempt 6 latch. The attempt 6 latch flips the outputs at
   +0.16 mV at every corner.

   The rest of the miss is the wiring of every switched node, not of the cross
   nodes alone. In the same hand-run ff_hot deck with every Cw element of the
   attempt 6 extraction scaled, the figure is 0.1333 pJ at 1.0, 0.1045 pJ at
   0.5, 0.0989 pJ at 0.4 and 0.0774 pJ at 0 (the last below the schematic
   because the extracted devices carry `pre_layout=0`). Removing the wiring
   of one group at a time gives 0.1071 pJ without outp and outn, 0.1160 pJ
   without clk_b, 0.1174 pJ without the cross nodes and 0.1291 pJ without
   tail. The row needs the wiring at about 40 % of this draw. The risers are
   9 to 13 um long because the channel and the S/D groups hold 18 levels of
   tracks, and the generator's one-finger instances allow no shared
   diffusion. A denser construction (multi-finger devices with shared
   diffusion, gates joined across the rows, no separate track per group)
   may reach it without a change of size, which was not tried.

7. Latch, sizes and second redraw. The devices on switched nodes were made
   smaller in the schematic: the cross pairs from 0.5 to 0.3 um, the NOR
   PMOS from 0.5 to 0.15 um, the input pair from 1 to 0.4 um a side, the tail
   switch from 1 to 0.6 um and the clock inverter's PMOS from 0.5 to 0.3 um,
   the last three in two fingers. The layout was redrawn about the clock
   inverter as described above, with the supplies on the tap strips and one
   shared gate channel, so the S/D groups and the channel hold fewer levels
   and the risers are 5.7 to 10.9 um long. The extraction
   (`signoff extract signoff/latch.toml latch`, the Cw elements summed on
   each net) gives the wiring below.

   | Net | Attempt 6 | Attempt 7 |
   |---|---|---|
   | cross_p, cross_n | 4.81 fF, 4.79 fF | 5.13 fF, 5.30 fF |
   | cross_p to cross_n | 1.28 fF | 0.85 fF |
   | clk_b | 7.03 fF | 4.88 fF |
   | outp, outn | 7.70 fF, 8.19 fF | 4.93 fF, 4.85 fF |
   | side_p, side_n | 6.04 fF, 8.18 fF | 1.49 fF, 1.49 fF |
   | tail | 7.07 fF | 4.30 fF |

   `signoff run signoff/latch.toml` passes DRC and LVS and reads 0.0981 pJ at
   ff_hot (table above), so the row is met with 2 % to spare, and the latch
   leaves the pending list.

## Layout pictures

`doc/preamp_layout.png` and `doc/latch_layout.png` are rendered from the GDS
under `build/layout` by `layout/plot_leaf.py`, which outlines the instances
named on its command line. The scripts give the matched devices' instances
the schematic's device names, with the finger counted from the left where a
device has more than one (M1_1, M1_2), and the preamplifier's dummies are
dummy_1 and dummy_2. You can render them again after `make layout` with:

```
python3 layout/plot_leaf.py build/layout/preamp.gds preamp doc/preamp_layout.png --width 9 \
  --mark M1_1,M1_2 --mark M2_1,M2_2 --mark dummy_1,dummy_2 \
  --title "preamp, 29.2 x 19.4 um: input pair M1, M2 and its dummies"
python3 layout/plot_leaf.py build/layout/latch.gds latch doc/latch_layout.png \
  --mark M4_1,M4_2 --mark M5_1,M5_2 --mark M6,M7 --mark M8,M9 \
  --title "latch, 19.4 x 15.8 um: input pair M4, M5, cross pairs M6, M7 and M8, M9"
```

The names leave the extraction unchanged (the extracted netlists of both
leaves are the same as before), and both leaf sign-offs still pass.

## Planted fault

`tests/faults/comparator_min_pair.patch` changes the schematic only, because
the preamplifier's script takes the pair's sizes from the netlist. It needs
`make netlists layout` as its build. On a patched copy of the project,
`signoff extract signoff/preamp.toml preamp` matched the schematic, and the
extracted netlist holds M1 and M2 at W 0.15 um and L 0.13 um, one finger each,
with their dummies at the same size.

The converter does not take the drawn leaves yet (Converter rows), so the
fault's build in `signoff/pot_radix.toml` stays `make netlists` and the fault
was not run on the extracted comparator.
