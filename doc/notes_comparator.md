# Comparator layout notes

The preamplifier and the latch are drawn by `layout/preamp.tcl` and
`layout/latch.tcl`. Each finger is its own instance of the kit's Magic
generator. Sizes and finger counts are read from the schematic's netlist, and
the script stops when a device's drawn fingers differ from its `ng`.

In the preamplifier the fingers are placed in rows. The S/D terminals drop to
Metal2 tracks below their row and the gates rise to Metal2 tracks above it.
Nets that leave a row run on Metal3 spines at the left, where the ports are
labelled.

The latch is drawn as two abutting rows about one axis, the gap between the
cross pair's fingers. The NMOS row is at the bottom and the PMOS row over it is
drawn upside down, so the gates of both rows face the channel between them
and the S/D terminals go to tracks on the outer sides. The p side (cross_p,
side_p, outp) is left of the axis and the n side is its mirror image. Tracks
are packed side by side where their spans clear each other, and a net on more
than one group of tracks is joined by a Metal3 riser near its own fingers.
The cross, output and NOR tracks are drawn as mirror images, and the two
input gate tracks equally long. Ports are labelled on their riser, or on
their only track.

| Leaf | Matched devices | Arrangement |
|---|---|---|
| preamp | M1/M2, 2 fingers of 3 um x 1 um a side | dummy A B B A dummy, drains of each group facing |
| latch | M4/M5, 2 fingers of 0.5 um x 0.5 um a side | dummy A B B A dummy, drains of each group facing, beside the PMOS cross pair |
| latch | M6/M7 and M8/M9, 1 finger a side | A B, mirrored, sources facing, no dummies (the neighbours are mirrored resets and NOR inputs) |

The latch's input pair was changed to `ng=2` in its schematic to match the
drawn fingers. The cross pairs keep one finger a side, because their offset is
divided by the preamplifier's gain.

## Figures

Every figure below comes from `signoff run signoff/preamp.toml` and
`signoff run signoff/latch.toml` on the extracted layouts, or from
`signoff sim signoff/pot_radix.toml BENCH --corner tt` on the schematics.

| Row | tt | ss_cold | ff_hot | Limit | Source |
|---|---|---|---|---|---|
| preamp_energy | 0.213 pJ | 0.172 pJ | 0.259 pJ | 0.3 pJ | extracted preamp |
| latch_energy | 0.0878 pJ | 0.0695 pJ | 0.1333 pJ | 0.1 pJ | extracted latch (attempt 6) |
| latch_energy | 0.0492 pJ | 0.0354 pJ | 0.0884 pJ | 0.1 pJ | schematic, `signoff sim signoff/latch.toml latch_energy --corner C --schematic` |

The latch row is missed at ff_hot and stands in `signoff/pending`. The
bench's second decision (0.16 mV after -10 mV) flips the outputs on the
schematic and on the attempt 6 latch at all three corners, read as `v(outp)`
at 1.4 us in copies of signoff's run decks run by hand with ngspice. A latch
that decides the other way reads far less (attempt 6).

The converter's comparator rows on the schematic, at tt, before and after the
latch's input pair went to `ng=2`. The offset bench was run after the change
only.

| Row | Before | After | Limit |
|---|---|---|---|
| comparator_resolution | 15.76 ns | 15.56 ns | 200 ns |
| preamp_energy | 0.1962 pJ | 0.1955 pJ | 0.3 pJ |
| latch_energy | 0.0500 pJ | 0.0494 pJ | 0.1 pJ |
| comparator_kickback | 6.48 uV | 6.48 uV | 156 uV |
| comparator_noise (estimate from .noise) | 155.9 uV | 160.1 uV | 500 uV |
| comparator_offset, sigma of 30 samples | not run | 2.48 mV | 6 mV |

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

## Planted fault

`tests/faults/comparator_min_pair.patch` changes the schematic only, because
the preamplifier's script takes the pair's sizes from the netlist. It needs
`make netlists layout` as its build. On a patched copy of the project,
`signoff extract signoff/preamp.toml preamp` matched the schematic, and the
extracted netlist holds M1 and M2 at W 0.15 um and L 0.13 um, one finger each,
with their dummies at the same size.
