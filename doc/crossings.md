# Corner crossings

The sign-off corners pair slow transistors with the low supply, the cold end
and wcs passives (ss_cold), and fast transistors with the high supply, the hot
end and bcs passives (ff_hot). The specification's ranges allow the other
pairings as well, so each block's shortest bench is run once, outside CI, at
five crossings. The leaf cells `bootswitch` and `bpdrv` are their
schematics, netlisted from xschem into `build/xschem/`, with the kit's
standard cells. The array `dac_array` and the comparator's leaves `preamp`
and `latch` are their drawn layouts (`build/layout/*.gds`, written by
`make layout`), extracted with capacitances only, in every bench that holds
them.

| crossing | process | temperature | vdd | res, cap, hbt |
|---|---|---|---|---|
| slow_cold_high | ss | -40 C | 1.32 V | typical |
| slow_hot_low | ss | 85 C | 1.08 V | typical |
| fast_hot_low | ff | 85 C | 1.08 V | typical |
| ss_bcs_cold | ss | -40 C | 1.08 V | bcs |
| ff_wcs_hot | ff | 85 C | 1.32 V | wcs |

Every crossing keeps vref at 0.8 V and the input common mode at 0.6 V.

## Running the crossings

You run them with

```
make crossings
```

which builds the netlists, the logic and the array layout, then runs each
bench at each crossing with `signoff sim benches/crossings.toml BENCH --corner
CROSSING -j 1`, two runs at a time. `dac_lin` adds `--samples 20`, and `-j 1`
keeps its samples to one simulation at a time. Each run writes its own folder
`build/crossings/BENCH.CROSSING/` and its printout to
`build/crossings/BENCH.CROSSING.log`. A failed run leaves
`BENCH.CROSSING.failed` instead, and the target fails. At the end
`benches/crossings_table.py` writes the tables below to
`build/crossings/table.md`, reading each row's limit from
`signoff/pot_radix.toml` and its locked limits. Set `CROSSINGS_OUT` to put the
folders elsewhere.

The configuration `benches/crossings.toml` holds the kind, the kit, the five
crossings, the cells and the benches. It holds no rows and does not include
the locked limits, because their corners would join the crossings. `signoff
sim` therefore prints the figures and judges none of them. The crossings are
kept out of `signoff/`, so CI never runs them.

| bench | block | crossings |
|---|---|---|
| `bootswitch` | sampling switch | all five |
| `bootswitch_startup` | sampling switch driven by the logic, first sample after power-up and 1 ms of reset | all five |
| `bootswitch_leak` | sampling switch, sample after 1 ms of track | all five |
| `bpdrv_settle` | bottom-plate driver with the extracted array | all five |
| `comp_dynamics` | preamplifier and latch | all five |
| `comp_noise` | preamplifier and latch, estimate from `.noise` | all five |
| `dac_lin` | extracted array, 20 mismatch samples | all five |
| `top_dc` | whole converter, ten conversions from power-up | fast_hot_low |

Not run at the crossings:

- `comp_offset` (30 mismatch samples), `top_parasitic` and `top_sine` are not
  run.
- `top_dc` runs at fast_hot_low alone.

## Reading the table

Each cell holds the worst value that the run printed for the row's figure: the
highest against a maximum, the lowest against a minimum, and the one farthest
out against a range. For `dac_lin` that is the worst of its 20 samples. A
value beyond the row's limit is marked "(missed)". A row that the
specification holds at fewer corners than sign-off has (analog_power, at tt)
is printed without a mark.

## Results

The figures below come from one run of
`make crossings CROSSINGS_OUT=build/crossings` at commit 1205e3c, that is
`signoff sim benches/crossings.toml BENCH --corner CROSSING -j 1` (with
`--samples 20` for `dac_lin`) for the bench that the figure names and the
crossing of its column. They are from the schematics of the leaf cells and the
extracted array as drawn now (design notes 27). The switch benches start with
every node at 0 V and the supplies ramping from 0 V. The comparator benches'
operating points converge through ngspice's dynamic gmin stepping at some
crossings. The tables were written by `benches/crossings_table.py` and are
copied here unchanged. The whole target took 8 min 40 s, two runs side by side.
`top_dc` ran with its step capped at 50 ns, before the 20 ns cap of design
notes 28, and was not run again.

| row | figure | limit | slow_cold_high | slow_hot_low | fast_hot_low | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|
| dnl | `dac_lin.dnl_lsb` | <= 0.6 LSB | 0.3955 | 0.3955 | 0.3955 | 0.4127 | 0.3822 |
| inl | `dac_lin.inl_lsb` | <= 1 LSB | 0.2458 | 0.2456 | 0.2454 | 0.2562 | 0.2376 |
| code_reversals | `dac_lin.reversals` | <= 0 | 0 | 0 | 0 | 0 | 0 |
| driver_settling | `bpdrv_settle.settle_lsb` | <= 0.25 LSB | 0.01204 | 0.02242 | 0.02242 | 0.02428 | 0.01685 |
| comparator_resolution | `comp_dynamics.resolve_ns` | <= 200 ns | 21.07 | 31.43 | 18.44 | 25.51 | 16.83 |
| preamp_energy | `comp_dynamics.preamp_pj` | <= 0.3 pJ | 0.2256 | 0.1675 | 0.1855 | 0.1478 | 0.2747 |
| latch_energy | `comp_dynamics.latch_pj` | <= 0.1 pJ | 0.05342 | 0.03629 | 0.0506 | 0.03404 | 0.0897 |
| comparator_kickback | `comp_dynamics.kick_residual_uv` | <= 156 uV | 0.77 | 2.02 | 36.33 | 0.93 | 33.35 |
| comparator_noise | `comp_noise.noise_uv` | <= 500 uV (stretch) | 102.6 | 162.7 | 193.6 | 106.2 | 190.6 |
| switch_ron | `bootswitch.ron_max_ohm` | <= 300 ohm | 129 | 235.3 | 199.5 | 224.7 | 142.5 |
| switch_injection | `bootswitch.injection_lsb` | <= 1 LSB | 0.2202 | 0.05312 | 0.2596 | 9.732 (missed) | 0.07386 |
| switch_droop | `bootswitch.droop_lsb` | <= 0.2 LSB | 0.00032 | 0.005248 | 0.2355 (missed) | 0.00448 | 0.218 (missed) |
| switch_energy | `bootswitch.energy_pj` | <= 2 pJ | 0.2088 | 0.1228 | 0.2335 | 0.1156 | 0.4093 |
| switch_stress | `bootswitch.stress_margin_v` | >= 0 V | 0.01332 | 0.03049 | 0.0257 | -0.37 (missed) | 0.007816 |
| switch_junctions | `bootswitch.junction_margin_v` | >= 0 V | -0.1483 (missed) | -0.1578 (missed) | -0.1327 (missed) | -0.09824 (missed) | -0.1611 (missed) |
| switch_first_sample | `bootswitch_startup.first_sample_error_mv` | <= 0.78 mV | 1.642 (missed) | 19.45 (missed) | 0.7596 | 1.423 (missed) | 0.3052 |
| switch_startup_stress | `bootswitch_startup.stress_margin_v` | >= 0 V | -0.1892 (missed) | -0.2989 (missed) | -0.04262 (missed) | -0.3805 (missed) | -0.04275 (missed) |
| switch_startup_junctions | `bootswitch_startup.junction_margin_v` | >= 0 V | -0.5739 (missed) | -0.4738 (missed) | -0.3576 (missed) | -0.562 (missed) | -0.3805 (missed) |
| switch_long_track | `bootswitch_leak.long_track_error_mv` | <= 1.56 mV | 0.3598 | 0.2103 | 86.19 (missed) | 0.2573 | 0.4067 |
| switch_long_track_stress | `bootswitch_leak.stress_margin_v` | >= 0 V | 0.03299 | 0.003216 | -0.4718 (missed) | 0.03989 | -0.1852 (missed) |
| switch_long_track_junctions | `bootswitch_leak.junction_margin_v` | >= 0 V | -0.1694 (missed) | -0.1561 (missed) | -0.5312 (missed) | -0.1551 (missed) | -0.539 (missed) |
| converts_dc | `top_dc.bad_conversions` | <= 0 | not run | not run | 0 | not run | not run |
| gain_error | `top_dc.gain_error_pct` | -2 to 2 % | not run | not run | 1.463 | not run | not run |
| analog_power | `top_dc.power_uw` | <= 5 uW (row at tt only) | not run | not run | 0.3903 | not run | not run |

| bench | slow_cold_high | slow_hot_low | fast_hot_low | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|
| top_dc | not run | not run | 521 s | not run | not run |
| bootswitch | 17 s | 14 s | 11 s | 14 s | 14 s |
| bootswitch_startup | 448 s | 399 s | 412 s | 531 s | 539 s |
| bootswitch_leak | 67 s | 78 s | 99 s | 107 s | 99 s |
| bpdrv_settle | 2 s | 3 s | 3 s | 4 s | 3 s |
| comp_dynamics | 17 s | 17 s | 14 s | 16 s | 13 s |
| comp_noise | 7 s | 5 s | 4 s | 5 s | 4 s |
| dac_lin | 32 s | 26 s | 30 s | 37 s | 29 s |

The twelve switch rows and the three switch bench times come from a later run
of the three switch benches alone at every crossing, on the first switch with
the start-up deck driven by the logic and the long-track deck opening on a
falling clock edge (`make build/crossings/BENCH.CROSSING.log` for each of the
fifteen runs, three side by side, at the tree of commit cf22e3d). They were
written by `benches/crossings_table.py` from those fifteen logs and copied into
the table by hand.

The five comparator rows and the `comp_dynamics` and `comp_noise` times come
from a later run of those two benches alone at every crossing, on the extracted
preamplifier and latch as drawn now (`make -j1 crossing-runs
CROSSING_RUNS="..." CROSSINGS_OUT=build/crossings_comp` with the ten
comparator runs, one at a time, 1 min 43 s). `benches/crossings_table.py`
wrote them from those ten logs, and they were copied into the table by hand.

## Misses

The array's linearity, the driver, the comparator and the converter's gain
error meet their rows at every crossing run. The misses are listed below.
Each figure is from the run above.

| row | crossing | figure | limit | known or new |
|---|---|---|---|---|
| switch_droop | fast_hot_low, ff_wcs_hot | 0.236, 0.218 LSB | <= 0.2 LSB | known, the pending droop row |
| switch_junctions | all five | -0.098 to -0.161 V | >= 0 V | known, the pending junction row |
| switch_startup_junctions | all five | -0.358 to -0.574 V | >= 0 V | known, the pending start-up junction row |
| switch_injection | ss_bcs_cold | 9.73 LSB | <= 1 LSB | known, pending |
| switch_stress | ss_bcs_cold | -0.370 V | >= 0 V | known, pending |
| switch_first_sample | slow_cold_high, slow_hot_low, ss_bcs_cold | 1.64, 19.45, 1.42 mV | <= 0.78 mV | the switch opens late when the logic drives it (design note 40), pending |
| switch_startup_stress | all five | -0.043 to -0.381 V | >= 0 V | the same late opening, pending |
| switch_long_track | fast_hot_low | 86.2 mV | <= 1.56 mV | new, the gate sits 0.06 V over the 1.0 V input at the end of the track (`boost_end_v`), so the boost has leaked away, pending |
| switch_long_track_stress | fast_hot_low, ff_wcs_hot | -0.472, -0.185 V | >= 0 V | known at ff_hot, pending |
| switch_long_track_junctions | all five | -0.155 to -0.539 V | >= 0 V | known, pending |

The four switch misses at ss_bcs_cold come from the latch on the bootstrap
capacitor, not from the delay of `late`. In the `bootswitch` deck of both
ss_cold and ss_bcs_cold, with its waveforms written out, `late` reaches half
of vdda about 8 ns after smp falls. At ss_cold the smp_b kick lifts pgate to
1.70 V and the latch settles with gate and pgate near 1.6 V, so the gate has
come down from 2.04 V when `late` fires. At ss_bcs_cold, with Ckick 18 %
smaller (bcs against wcs capacitors),
pgate reaches 1.62 V and falls back to 1.08 V within 2 ns, and the gate stays
boosted at 2.03 V. Mkick, a PMOS with its gate on smp_b, conducts from pgate to
the bottom plate once the kick lifts pgate a threshold above vdda, so at an
input of 1.0 V the latch cannot hold pgate near the top plate. Then Mdischarge
empties `mid` under the boosted gate (Mguard's Vds 1.55 V), and the held sample
falls from 1.000 to 0.986 V. Of three attempts (Design notes, Corner
crossings), a longer delay of `late` mended nothing, and the two sizings that
mend the four rows made a pending junction row worse at a sign-off corner. The
switch is therefore unchanged and the case stays pending.

The latch energy at ff_wcs_hot meets its row (0.0897 pJ against 0.1 pJ, on
the extracted leaves) with each latch output loaded as the routed logic loads
`cmp`, a kit `sg13g2_buf_1` and 6.7 fF of wire.

Switch stress at ff_wcs_hot is met with 7.7 mV to spare, the thinnest margin
of the met rows.
