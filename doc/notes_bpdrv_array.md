# Bottom-plate driver layout and array wiring

## Bottom-plate driver

The driver is one inverter between vref and vss, and the core repeats it 42
times. `layout/bpdrv.tcl` draws it with the kit's Magic generator and reads
both devices' W and L from the schematic's netlist, so you change a size in
`xschem/bpdrv.sch` alone. The PMOS sits over the NMOS with the gates in one
poly column. The output strap runs down the left side, and the input leaves
to the right above the NMOS contacts. The n-well tie on vref runs along the
top and the substrate tie on vss along the bottom, each under its Metal1 rail.
The cell is 1.83 x 4.59 um (8.73 um2 in sign-off's LVS).

| Port | Layer | Place |
|---|---|---|
| in | Metal1 | right edge, between the devices |
| out | Metal1 | strap on the left edge |
| vref | Metal1 | top rail over the n-well tie |
| vss | Metal1 | bottom rail over the substrate tie |

| Device | Model | W | L | Bulk |
|---|---|---|---|---|
| MP | sg13_lv_pmos | 0.6 um | 0.13 um | vref |
| MN | sg13_lv_nmos | 0.3 um | 0.13 um | vss |

`signoff run signoff/bpdrv.toml` ends in SIGNOFF PASS: no DRC error, an LVS
match, capacitance-only extraction and the row `leaf_settling` at the three
locked corners. The row's bench (`benches/bpdrv_load.sp`) drives a lumped
load from the extracted driver. The load is the largest half of the extracted
array (bl[11]) in series with the rest of the top plate, plus that half's own
wiring, and the deck gives each value with its source. The residue on the
output 450 ns after the input edge is referred to the top plate and judged in
LSB against 0.25 LSB, the limit of the converter's driver settling row.

| Corner | Residue (LSB) | Output fall delay (ns) | Output rise delay (ns) |
|---|---|---|---|
| tt | 9.4e-7 | 5.44 | 16.02 |
| ss_cold | 2.1e-7 | 9.62 | 29.95 |
| ff_hot | 2.6e-4 | 3.80 | 9.30 |

These figures come from the extracted layout, run by `signoff run
signoff/bpdrv.toml`. The residue at ff_hot is the off device's leakage and
not a settling tail.

The script was also run on three other sizes, all of which pass Magic's full
DRC: the PMOS at 1.3 um (the slip of the planted fault `driver_long_pmos`),
and the PMOS at 1.2 um wide with the NMOS at 0.9 um by 0.26 um. With the
long-PMOS slip applied to a copy of the project, `signoff run
signoff/bpdrv.toml` fails `leaf_settling` at ss_cold with 0.288 LSB (0.098 at
tt, 0.021 at ff_hot), on the extracted layout. The converter's configuration
does not yet simulate the drawn driver, so this row does not take part in that
fault's run.

## Array wiring

The array's systematic DNL with no mismatch came from position effects of
the wiring between bottom plates and the top plate. A diagnostic extraction
of a copy of the array script, with lanes and buses left out and each unit
plate labelled, gave each unit's coupling to the top plate. An inner unit
carried 0.300 fF. The bar over the middle row added 0.068 fF to each unit on
that row and 0.038 to 0.043 fF on the rows beside it. The bottom and top rows
lacked 0.055 and 0.036 fF, the last column 0.019 fF, and the unit beside the
middle left dummy, which was shorted to the top plate, carried 0.757 fF. This
copy of the script is not kept in the project.

The wiring is now evened as follows:

- The middle bar and the dummy shorted to the top plate are gone. The strips
  are joined by a bar over the top dummy row, which overlaps the dummies' MIM
  and stays off the units.
- The end dummies' MIM, contact, pad, via and tab reach further out, so the
  strips run on over the end rows.
- The last column's strip is widened by 0.75 um instead of 0.45 um, and the
  side dummies on the right reach 0.3 um further out to keep their pads a
  TopMetal1 space away.
- The top row still carries 0.028 fF a unit more than an inner unit, so the
  bottom strips stop 0.35 um shorter and take as much from the bottom row.
  Every point-symmetric pair holds one unit at each end, so each pair
  carries an inner pair's wiring.

The same diagnostic extraction then gave 0.300 fF for inner units, 0.328 and
0.271 fF on the top and bottom rows, 0.307 fF on the row below the top, and
0.305 and 0.301 fF on the first and last columns. The placement is unchanged.

`benches/dac_lin.py nominal` runs the converter's static transfer on the
extracted array with no mismatch draw and prints DNL, INL, reversals and the
step furthest from its weight (signed, in units, with the attenuation taken
out). It refuses a mismatch sample. The project row `nominal_dnl` holds its
DNL to 0.1 LSB at tt, ss_cold and ff_hot.

### Results

Each figure below comes from the extracted array, with the switch,
preamplifier and latch as schematics. The nominal figures were made by
`signoff sim signoff/pot_radix.toml dac_lin_nominal --corner C`, the mismatch
figures by `signoff sim signoff/pot_radix.toml dac_lin --corner C` (worst of
20 samples), the half error by `signoff run signoff/dac_array.toml` and the
top-plate parasitic after the change by `signoff sim signoff/pot_radix.toml
top_parasitic --corner C`. The parasitic before the change is the
`parasitic_pct` of the `dac_lin` runs, which has the same definition.

| Figure | Corner | Before | After |
|---|---|---|---|
| nominal DNL (LSB) | tt | 0.1794 | 0.0448 |
| | ss_cold | 0.1644 | 0.0436 |
| | ff_hot | 0.1984 | 0.0501 |
| nominal INL (LSB) | tt | 0.1128 | 0.0367 |
| | ss_cold | 0.1045 | 0.0340 |
| | ff_hot | 0.1232 | 0.0407 |
| worst step, error (units) | tt | 5, -0.0597 | 10, -0.0189 |
| | ss_cold | 5, -0.0550 | 10, -0.0174 |
| | ff_hot | 5, -0.0653 | 10, -0.0206 |
| half_error (units) | tt | 0.06964 | 0.03739 |
| | ss_cold | 0.06413 | 0.03443 |
| | ff_hot | 0.07619 | 0.04091 |
| dnl, worst sample (LSB) | tt | 0.3955 | 0.4937 |
| | ss_cold | 0.3822 | 0.4901 |
| | ff_hot | 0.4107 | 0.4936 |
| inl, worst sample (LSB) | tt | 0.2455 | 0.2543 |
| | ss_cold | 0.2386 | 0.2523 |
| | ff_hot | 0.2535 | 0.2528 |
| code_reversals | every corner | 0 | 0 |
| mismatch_sndr, worst sample (dB) | tt | 61.281 | 61.136 |
| | ss_cold | 61.026 | 61.072 |
| | ff_hot | 61.079 | 61.072 |
| top-plate parasitic (%) | tt | 1.4827 | 1.7006 |
| | ss_cold | 1.3862 | 1.5868 |
| | ff_hot | 1.5922 | 1.8289 |

Every row stays met. `signoff run signoff/dac_array.toml` ends in SIGNOFF
PASS with DRC, LVS and the fault `array_unit_on_neighbour`, whose patch now
names the hunk's new line numbers and makes the same slip.

## Notes

### 1. Driver: gap in the gate poly

The first draw stopped the painted gate poly at the PMOS cell's n-well edge,
0.13 um short of the PMOS's own poly, which Magic flagged as a poly space
(Gat.b). Fix: the poly runs into the PMOS's poly, 0.05 um below its
diffusion.

### 2. Driver bench: a measure of a parameter found nothing

In the control block, `meas tran share param='chalf/ctop'` found nothing,
because the control block does not see `.param` values. Fix: a source at
chalf/ctop is measured like vref.

### 3. Driver: fixed strap positions fail at other sizes

With the PMOS at 1.3 um, the output strap and source straps, placed at fixed
positions for 0.13 um, broke the Metal1 space (M1.b). With the PMOS 1.2 um
wide and the NMOS 0.26 um long, the strap sat 0.04 um from the PMOS's drain
contact beside a stub only 0.16 um high. Fix: every strap is placed from the
devices' terminal labels and each drain stub covers its contact's full
height. The script also raises the input above the NMOS contacts and moves
the PMOS clear of it whenever the contacts come within a Metal1 space, which
none of the sizes tried needed.

### 4. Array wiring, attempt 1: bar over the top row

Attempt 1 dropped the middle bar and the dummy shorted to the top plate,
joined the strips with a bar over the top row and ran the strips on over both
end rows. The nominal DNL rose to 0.2505 LSB at tt, with step 11 at -0.1147
units (`dac_lin_nominal`, extracted array). The shorted dummy had added 0.457
fF to one bh[11] unit, which had hidden bh[11]'s 56 units in the outer
columns (-0.019 fF each on the last) and its end-row units. The bar over the
top row added 0.083 fF to each unit there. `half_error` read 0.112 units at tt.
Fix: attempt 2.

### 5. Array wiring, attempt 2: bar over the top dummies

The bar moved over the top dummy row, 0.75 um into the dummies' MIM, the last
column's strip was widened to 0.75 um, and the bottom strips were trimmed by
0.35 um to pair the top row's excess. The figures are those of the results
table.

Note that the worst mismatch sample's DNL rose from 0.3955 to 0.4937 LSB at
tt. In the extracted netlist the dummies changed, so 930 of the 1025 units
moved to a new instance index and took a new mismatch draw. The 20 samples
are therefore a new set of arrays. Over the 880 halves of the ff_hot set,
each half's departure from its count has a standard deviation of 0.957 times
the kit's 0.657 % a unit, so the draws act as expected.

The top-plate parasitic rose by about 8.8 fF (top to vss, 33.5 to 42.3 fF in
the extraction), because the bar now lies over the vss dummies. It stays
under its 2 % row, with 0.17 % left at ff_hot.
