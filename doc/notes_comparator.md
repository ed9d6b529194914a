# Comparator layout notes

The preamplifier and the latch are drawn by `layout/preamp.tcl` and
`layout/latch.tcl`. Each script runs its placer (`layout/preamp_place.py`,
`layout/latch_place.py`, with the rows, wires and spacing check they share in
`layout/leaf_place.py`), which reads sizes and finger counts from the
schematic's netlist and writes rectangles that Magic paints, checks with its
full rules and writes to GDS. The placer stops when a device's drawn fingers
differ from its `ng`, or when two nets touch or come closer than their layer's
spacing.

Both leaves are drawn as a left half and its mirror image about x = 0, with
every p net exchanged for its n net and every device for its partner (M1 for
M2, M6 for M7 and so on). Both nets of a matched pair therefore see the same
layers, lengths and neighbours. Where a pair must pass the axis, its two nets
cross once on two lanes. One net turns on the layer above the lanes, and
where that bridge leaves the two nets unequal, the other net carries a stub
of the same layer, whose length was set from the extraction.

In the preamplifier the input pair sits in two NMOS rows with their sources
shared on the axis. The upper row holds M1_1 left of the axis and M2_1 right
of it, and the lower row M2_2 left and M1_2 right, so the pair is in common
centroid. Each row ends in a dummy on either side (dummy_1 to dummy_4), drawn
at the pair's finger size with its gate and S/D on vss. The tail device M3
stands on the axis below the rows, its drain run into the lower row's source.
The inputs cross between the rows on Metal2 with a Metal3 bridge, and the
outputs cross on the lanes under the lower row, with a 0.58 um Metal3 stub on
outn. The reset PMOS M4 and M5 form one row at the top. The integration
capacitors C1 and C2 lie beside the rows, bottom plates on vss.

The latch holds four rows, from the bottom N1 (NMOS), P1 and P2 (PMOS) and N2
(NMOS), each with its dummies at the outer ends. Left of the axis the rows
hold, from the axis outwards:

| Row | Devices |
|---|---|
| N1 | clock inverter M2, resets M10 and M12, M8_1, dummy_1 |
| P1 | clock inverter M1, tail switch M3, input M4, M6_1, dummy_5 |
| P2 | NOR M14 and M15, M7_2, dummy_7 |
| N2 | NOR M16 and M17, M9_2, dummy_3 |

The right half holds their mirror images (M9_1, M7_1, M6_2, M8_2 and dummy_2,
dummy_6, dummy_8, dummy_4). Each cross pair thus has one finger a side in the
lower half (N1, P1) and one a side in the upper half (P2, N2), crossed, and
the two inverters of the cross pair are the gate columns joined across the
N1-P1 and P2-N2 channels. The NMOS dummies are tied to vss and the PMOS
dummies to vdda. The switched nets run as follows.

| Net | Wiring |
|---|---|
| cross_p, cross_n | The lower drains (M8_1, M6_1) join on Metal1 and rise on Metal2 to the lower cross lane, the upper drains (M7_2, M9_2) join by a Metal1 stub to the upper lane. The lanes cross on the axis, cross_p on the Metal3 bridge. cross_n reaches the lower gate column down a Metal3 column at the edge, cross_p the upper one from its lane. |
| outp, outn | The NOR drains join on Metal1 and rise on Metal2 to two lanes above N2, which cross on the axis. outn reaches the other NOR's gate on a poly tab. |
| clk_b | The clock inverter's drains join on the axis through the N1-P1 channel, and every gate it drives (M3, M10, M12) is on one lane in that channel. |
| tail | M3's drain to the input fingers' source in P1, across the axis on a short Metal2. |
| side_p, side_n | From the resets in N1 on Metal2 to the input drains in P1, crossing on Metal4 and Metal5 between the PMOS rows, with a 0.6 um Metal5 stub on side_n. |

| Leaf | Matched devices | Arrangement |
|---|---|---|
| preamp | M1/M2, 2 fingers of 3 um x 1 um a side | two rows, M1 M2 over M2 M1, a dummy at each row end |
| latch | M4/M5, 1 finger of 0.4 um x 0.5 um a side | mirror images in P1 |
| latch | M6/M7 and M8/M9, 2 fingers of 0.15 um x 0.13 um a side | cross quads over the four rows, a dummy at each row end |

## Figures

The leaf figures below come from `signoff run signoff/preamp.toml` and
`signoff run signoff/latch.toml` on the extracted layouts, and from
`signoff sim signoff/latch.toml latch_energy --corner C --schematic` (likewise
for the preamplifier) on the schematics. Both leaf benches carry the 2 fF a
side of the preamplifier-to-latch route that the core estimates.

| Row | tt | ss_cold | ff_hot | Limit | Source |
|---|---|---|---|---|---|
| preamp_energy | 0.2037 pJ | 0.1655 pJ | 0.2470 pJ | 0.3 pJ | extracted preamp (attempt 10) |
| preamp_energy | 0.192 pJ | 0.156 pJ | 0.233 pJ | 0.3 pJ | schematic |
| latch_energy | 0.0471 pJ | 0.0355 pJ | 0.0815 pJ | 0.1 pJ | extracted latch (attempt 9) |
| latch_energy | 0.0323 pJ | 0.0241 pJ | 0.0610 pJ | 0.1 pJ | schematic (attempt 9 sizes) |

| Leaf | Area | Wiring (sum of Cw) | Before attempts 9 and 10 |
|---|---|---|---|
| preamp | 290.3 um2 (20.44 x 14.13 um) | 14.2 fF | 568.1 um2, 29.7 fF |
| latch | 64.4 um2 (10.10 x 6.31 um) | 14.8 fF | 305.9 um2, 27.8 fF |

The wiring of each switched net comes from the same extractions (the Cw
elements summed on each net, the capacitance between the two nets of a pair
included). Before is the latch of attempt 7 and the preamplifier of attempt 3.

| Net | Before | Now |
|---|---|---|
| cross_p, cross_n | 5.13 fF, 5.30 fF | 4.08 fF, 4.06 fF |
| cross_p to cross_n | 0.85 fF | 1.36 fF |
| clk_b | 4.88 fF | 1.73 fF |
| outp, outn (latch) | 4.93 fF, 4.85 fF | 1.62 fF, 1.58 fF |
| tail (latch) | 4.30 fF | 0.67 fF |
| side_p, side_n | 1.49 fF, 1.49 fF | 2.39 fF, 2.40 fF |
| outp, outn (preamp) | 8.53 fF, 9.14 fF | 4.92 fF, 4.92 fF |
| inp, inn (preamp) | | 2.26 fF, 2.30 fF |

## Converter rows

The converter's comparator rows were run with
`signoff sim signoff/pot_radix.toml BENCH --corner C -j 1` for the benches
comp_dynamics, comp_noise and comp_offset at tt, ss_cold and ff_hot, on the
schematics with the attempt 9 latch sizes (runs under `build/sim9/sch_*`).
The same benches were then run with a scratch copy of the configuration that
adds layout keys for preamp and latch (`parasitics = "c"`, as for dac_array
and bpdrv), so both leaves are extracted, the latch of attempt 9 and the
preamplifier of attempt 10 (runs under `build/sim10/ext_*`). comp_offset
takes the 30 mismatch samples of its row at each corner, and the row judges
their sigma.

| Row | Limit | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted | ff_hot schematic | ff_hot extracted |
|---|---|---|---|---|---|---|---|
| comparator_resolution | 200 ns | 16.21 ns | 19.94 ns | 23.21 ns | 28.74 ns | 11.82 ns | 15.05 ns |
| preamp_energy | 0.3 pJ | 0.1927 pJ | 0.2040 pJ | 0.1564 pJ | 0.1661 pJ | 0.2340 pJ | 0.2473 pJ |
| latch_energy | 0.1 pJ | 0.0325 pJ | 0.0477 pJ | 0.0241 pJ | 0.0356 pJ | 0.0630 pJ | 0.0854 pJ |
| comparator_kickback | 156 uV | 6.60 uV | 6.41 uV | 0.78 uV | 0.72 uV | 41.40 uV | 40.53 uV |
| comparator_noise (estimate from .noise) | 500 uV | 155.4 uV | 142.7 uV | 106.2 uV | 97.8 uV | 221.6 uV | 196.3 uV |
| comparator_offset, sigma of 30 samples | 6 mV | 2.60 mV | 2.43 mV | 2.48 mV | 2.36 mV | 2.89 mV | 2.57 mV |
| comparator_offset, mean of the samples | | 0.39 mV | -1.29 mV | 0.47 mV | -1.28 mV | 0.39 mV | -1.48 mV |

Every row is met on the schematic and on the extraction at every corner, so
`signoff/pot_radix.toml` and `benches/crossings.toml` now carry the layout
keys for preamp and latch, and the converter simulates both leaves as drawn.
latch_energy at ff_hot reads 0.0854 pJ, 15 % under its limit.

The extracted means of the offset samples lie 1.7 to 1.9 mV below the
schematic's. The extracted netlists list their devices in another order, one
instance a finger, so the seeded mismatch draws fall on other devices, and the
mean of 30 samples carries about 0.45 mV of spread. The three corners share
their draws, so each column's means are one observation, and a difference of
this size is about 2.7 times the spread of the difference between two such
means. A nominal run finds no offset in the drawn layout. With the mismatch
corners swapped for the nominal ones in a copy of the first sample's tt deck
(`build/nominal`, run by hand with ngspice), the extracted and the schematic
comparator both read -0.36 mV, the bench's step next to zero. comp_dynamics
also decides 0.16 mV either way on the extraction at every corner.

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
   inverter as two abutting rows, with the supplies on the tap strips and one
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

8. Latch, symmetric redraw. In the converter's comp_dynamics at ff_hot the
   attempt 7 latch read 0.1033 pJ and decided -0.16 mV the wrong way, its
   cross nodes carrying 5.30 fF and 5.13 fF. The latch was redrawn as the
   four rows described above, the right half the mirror image of the left,
   the cross pairs one finger of 0.15 um a side in each half (`ng=2`) and the
   input pair one finger of 0.4 um a side (`ng=1`, same total width), every
   pair crossing once on the axis. In copies of signoff's ff_hot comp_dynamics
   deck with this extracted latch and the schematic preamplifier, run by hand
   with ngspice, latch_pj read 0.0905 pJ, and the decisions went wrong up to
   0.10 mV and right from 0.16 mV, an offset of 0.10 to 0.16 mV. The side
   nodes crossed beside the tail's Metal2 bar, so side_p and side_n had
   different neighbours. Adding to each net the Cw elements that its mirror
   image has and it lacks removed the offset.
9. Latch, crossings moved. The side nodes now cross on Metal4 and Metal5
   between the PMOS rows, away from the tail, with a 0.6 um Metal5 stub on
   side_n (extracted side_p 2.393 fF, side_n 2.397 fF). The same hand-run
   deck reads 0.0839 pJ, with decisions right at +-0.02 mV.
   `signoff run signoff/latch.toml` passes and reads 0.0815 pJ at ff_hot.
   In the converter (scratch configuration, runs under `build/sim9/ext_*`)
   with the attempt 3 preamplifier, comp_dynamics at tt and ss_cold decided
   +0.16 mV the wrong way and was voided, while ff_hot read 0.0871 pJ for the
   latch. Hand runs of the tt deck with one leaf extracted at a time showed
   the new latch alone under 0.02 mV of offset, the attempt 3 preamplifier
   alone 0.10 to 0.16 mV, and both together 0.2 to 0.3 mV. The attempt 7
   latch had carried an offset of the opposite sign, which had cancelled the
   preamplifier's at tt and ss_cold. The preamplifier's outputs carried
   9.14 fF and 8.53 fF, and balancing their Cw elements in the deck removed
   its offset.
10. Preamplifier, symmetric redraw. The preamplifier is now the two rows
    described above, with the input pair in common centroid and the inputs
    and the outputs each crossing once on the axis. Its first extraction put 4.851 fF on outn
    and 4.908 fF on outp, and the tt deck with both leaves extracted decided
    right down to 0.05 mV. A Metal3 stub on outn evens them. At 0.50 um the
    stub failed Metal3's minimum area (M3.d, 0.144 um2), at 0.58 um the
    extraction gives 4.916 fF and 4.920 fF. `signoff run
    signoff/preamp.toml` passes and reads 0.2470 pJ at ff_hot, and
    `signoff run signoff/latch.toml` still passes. The one-finger pair that
    the planted fault draws needed its own room: its input contacts stay on
    Metal1 above the row, the drain and source columns carry longer Metal1
    for its minimum area, and the capacitors keep their TopMetal1 bars 0.82 um
    off the axis. The two-finger layout is unchanged by this (the placer
    writes the same rectangles). With both leaves extracted every comparator
    row is met at every corner (Converter rows).

## Layout pictures

`doc/preamp_layout.png` and `doc/latch_layout.png` are rendered from the GDS
under `build/layout` by `layout/plot_leaf.py`, which outlines the instances
named on its command line. The placers give the matched fingers and the
dummies instances named after the schematic's devices, with the finger number
where a device has more than one (M1_1, M1_2, M6_1), and the dummies are
numbered (dummy_1 to dummy_4 in the preamplifier, dummy_1 to dummy_8 in the
latch). The instances hold no shapes, so the extraction does not see them.
You render both again with `make pictures`, which takes the groups to outline
from `LEAF_MARKS_preamp` and `LEAF_MARKS_latch` in `layout/Makefile.inc`.

## Planted fault

`tests/faults/comparator_min_pair.patch` shrinks the preamplifier's input pair
in the schematic to one finger of 0.15 um x 0.13 um a side. The placer takes
the sizes from the netlist, so the fault's build in `signoff/pot_radix.toml`
is `make netlists layout`, and the converter simulates the drawn pair. On a
copy of the project under `build/faultcopy` with the patch applied,
`make netlists layout` draws the pair as one row, each finger between the
axis and its dummy, and `signoff run signoff/preamp.toml --only drc,lvs,pex`
passes. With the scratch configuration's layout keys, `signoff sim
build/pot_radix_extracted.toml comp_offset --corner C -j 1` on that copy
misses comparator_offset at every corner:

| Corner | Sigma of 30 samples | Limit |
|---|---|---|
| tt | 47.47 mV | 6 mV |
| ss_cold | 45.60 mV | 6 mV |
| ff_hot | 47.50 mV | 6 mV |
