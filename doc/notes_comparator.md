# Comparator layout notes

The preamplifier and the latch are drawn by `layout/preamp.tcl` and
`layout/latch.tcl`. Each finger is its own instance of the kit's Magic
generator, placed in rows. The S/D terminals drop to Metal2 tracks below their
row and the gates rise to Metal2 tracks above it. Nets that leave a row run on
Metal3 spines at the left, where the ports are labelled. Sizes and finger
counts are read from the schematic's netlist, and the script stops when a
device's drawn fingers differ from its `ng`.

| Leaf | Matched devices | Arrangement |
|---|---|---|
| preamp | M1/M2, 2 fingers of 3 um x 1 um a side | dummy A B B A dummy, drains of each group facing |
| latch | M4/M5, 2 fingers of 0.5 um x 0.5 um a side | dummy A B B A dummy, drains of each group facing |
| latch | M6/M7 and M8/M9, 1 finger a side | dummy A B dummy, mirrored, drains facing |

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
| latch_energy | 0.092 pJ | 0.072 pJ | 0.128 pJ | 0.1 pJ | extracted latch |

The latch row is missed at ff_hot and stands in `signoff/pending`.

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

## Planted fault

`tests/faults/comparator_min_pair.patch` changes the schematic only, because
the preamplifier's script takes the pair's sizes from the netlist. It needs
`make netlists layout` as its build. On a patched copy of the project,
`signoff extract signoff/preamp.toml preamp` matched the schematic, and the
extracted netlist holds M1 and M2 at W 0.15 um and L 0.13 um, one finger each,
with their dummies at the same size.
