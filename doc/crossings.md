# Corner crossings

The sign-off corners pair slow transistors with the low supply, the cold end
and wcs passives (ss_cold), and fast transistors with the high supply, the hot
end and bcs passives (ff_hot). The specification's ranges allow the other
pairings as well, so each block's shortest bench is run once, outside CI, at
five crossings. Every leaf (`bootswitch`, `bpdrv`, `preamp` and `latch`) and
the array `dac_array` is its drawn layout (`build/layout/*.gds`, written by
`make layout`), extracted with capacitances only, in every bench that holds
it, with the kit's standard cells around them.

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

The tables below were written by `benches/crossings_table.py` from 36 logs
and are copied here unchanged. The logs come from three runs, each with
`signoff sim benches/crossings.toml BENCH --corner CROSSING -j 1` (with
`--samples 20` for `dac_lin`) on every leaf extracted:

- `dac_lin`, `bpdrv_settle`, `comp_dynamics` and `comp_noise` at every
  crossing, by `make crossing-runs CROSSINGS_OUT=build/crossings_final
  CROSSING_RUNS="..."` at the tree of commit cbd1356, two runs side by side
  beside the CI run of that commit. Two `comp_noise` runs that had found no
  preamplifier GDS were run again in the same folder.
- The three switch benches at every crossing, on a copy of this configuration
  with the switch's layout key, at the tree of commit 420fa1d, whose switch
  is the one in the converter now, with the comparator as schematics, which
  these benches do not hold. Those runs printed no wall time, so each time in
  the second table is the span of the file times in its run folder.
- `top_dc` at fast_hot_low, with the earlier sizes of the kick driver (design
  note 42) and every leaf but the array and the driver as schematics, at the
  tree of commit 8c3763f. It was not run again on the drawn leaves.

| row | figure | limit | slow_cold_high | slow_hot_low | fast_hot_low | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|
| dnl | `dac_lin.dnl_lsb` | <= 0.6 LSB | 0.2523 | 0.2523 | 0.2523 | 0.256 | 0.2489 |
| inl | `dac_lin.inl_lsb` | <= 1 LSB | 0.1744 | 0.1741 | 0.1741 | 0.1712 | 0.1752 |
| code_reversals | `dac_lin.reversals` | <= 0 | 0 | 0 | 0 | 0 | 0 |
| driver_settling | `bpdrv_settle.settle_lsb` | <= 0.25 LSB | 0.01198 | 0.02236 | 0.02236 | 0.02434 | 0.01691 |
| comparator_resolution | `comp_dynamics.resolve_ns` | <= 200 ns | 21.07 | 31.43 | 18.44 | 25.51 | 16.83 |
| preamp_energy | `comp_dynamics.preamp_pj` | <= 0.3 pJ | 0.2256 | 0.1675 | 0.1855 | 0.1478 | 0.2747 |
| latch_energy | `comp_dynamics.latch_pj` | <= 0.1 pJ | 0.05342 | 0.03629 | 0.0506 | 0.03404 | 0.0897 |
| comparator_kickback | `comp_dynamics.kick_residual_uv` | <= 156 uV | 0.77 | 2.02 | 36.33 | 0.93 | 33.35 |
| comparator_noise | `comp_noise.noise_uv` | <= 500 uV (stretch) | 102.6 | 162.7 | 193.6 | 106.2 | 190.6 |
| switch_ron | `bootswitch.ron_max_ohm` | <= 300 ohm | 143.8 | 271 | 218.5 | 273.5 | 150.8 |
| switch_injection | `bootswitch.injection_lsb` | <= 1 LSB | 0.4484 | 0.3681 | 0.2807 | 0.4399 | 0.2979 |
| switch_droop | `bootswitch.droop_lsb` | <= 0.2 LSB | 0.009536 | 0.005952 | 0.225 (missed) | 0.006848 | 0.2096 (missed) |
| switch_energy | `bootswitch.energy_pj` | <= 2 pJ | 0.4964 | 0.3291 | 0.8017 | 0.3075 | 1.215 |
| switch_stress | `bootswitch.stress_margin_v` | >= 0 V | 0.02324 | 0.03412 | 0.01983 | 0.02216 | 0.01913 |
| switch_junctions | `bootswitch.junction_margin_v` | >= 0 V | -0.1966 (missed) | -0.1746 (missed) | -0.1789 (missed) | -0.1758 (missed) | -0.1919 (missed) |
| switch_first_sample | `bootswitch_startup.first_sample_error_mv` | <= 0.78 mV | 0.7768 | 0.6491 | 0.4822 | 0.8024 (missed) | 0.5048 |
| switch_startup_stress | `bootswitch_startup.stress_margin_v` | >= 0 V | 0.02616 | 0.03494 | 0.01707 | 0.01764 | 0.01981 |
| switch_startup_junctions | `bootswitch_startup.junction_margin_v` | >= 0 V | -0.6034 (missed) | -0.5016 (missed) | -0.3631 (missed) | -0.5864 (missed) | -0.387 (missed) |
| switch_long_track | `bootswitch_leak.long_track_error_mv` | <= 1.56 mV | 0.4549 | 0.3211 | 91.2 (missed) | 0.5546 | 0.0101 |
| switch_long_track_stress | `bootswitch_leak.stress_margin_v` | >= 0 V | 0.02326 | 0.03424 | 0.02624 | 0.03585 | 0.01883 |
| switch_long_track_junctions | `bootswitch_leak.junction_margin_v` | >= 0 V | -0.2119 (missed) | -0.1947 (missed) | -0.657 (missed) | -0.1688 (missed) | -0.6666 (missed) |
| converts_dc | `top_dc.bad_conversions` | <= 0 | not run | not run | 0 | not run | not run |
| gain_error | `top_dc.gain_error_pct` | -2 to 2 % | not run | not run | 1.463 | not run | not run |
| analog_power | `top_dc.power_uw` | <= 5 uW (row at tt only) | not run | not run | 0.395 | not run | not run |

| bench | slow_cold_high | slow_hot_low | fast_hot_low | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|
| bootswitch | 16 s | 14 s | 13 s | 18 s | 13 s |
| bootswitch_leak | 152 s | 199 s | 94 s | 234 s | 103 s |
| bootswitch_startup | 568 s | 579 s | 482 s | 557 s | 634 s |
| bpdrv_settle | 10 s | 9 s | 9 s | 6 s | 6 s |
| comp_dynamics | 17 s | 15 s | 12 s | 15 s | 34 s |
| comp_noise | 11 s | 7 s | 6 s | 14 s | 12 s |
| dac_lin | 74 s | 70 s | 70 s | 83 s | 61 s |
| top_dc | not run | not run | 851 s | not run | not run |

## Misses

The array's linearity, the driver, the comparator and the converter's gain
error meet their rows at every crossing run. The misses are listed below.
Each figure is from the runs above.

| row | crossing | figure | limit | known or new |
|---|---|---|---|---|
| switch_droop | fast_hot_low, ff_wcs_hot | 0.225, 0.210 LSB | <= 0.2 LSB | known, the pending droop row |
| switch_junctions | all five | -0.175 to -0.197 V | >= 0 V | known, the pending junction row |
| switch_startup_junctions | all five | -0.363 to -0.603 V | >= 0 V | known, the pending start-up junction row |
| switch_long_track_junctions | all five | -0.169 to -0.667 V | >= 0 V | known, the pending long-track junction row |
| switch_first_sample | ss_bcs_cold | 0.802 mV | <= 0.78 mV | new on the drawn switch, pending |
| switch_long_track | fast_hot_low | 91.2 mV | <= 1.56 mV | known, the boost leaks away over 1 ms of track at the hot, low-supply end, pending |

With its own kick driver (design notes 42 and 44) the switch flips the latch
on its bootstrap capacitor at every crossing. At ss_bcs_cold the first switch
had given 9.73 LSB of injection, -0.370 V of stress and 1.42 mV on the first
sample, and the drawn switch now gives 0.440 LSB, +0.022 V and 0.802 mV. The
first sample still reads 0.022 mV over its row there. With the cell's slowest
transistors and the logic's slowest edge, the kick's charge on the bottom
plate reaches the input before the switch opens. At slow_cold_high the same
figure is met with 0.003 mV to spare.

The latch energy at ff_wcs_hot meets its row (0.0897 pJ against 0.1 pJ) with
each latch output loaded as the routed logic loads `cmp`, a kit `sg13g2_buf_1`
and 6.7 fF of wire.

The thinnest met margins are the switch's stress rows at the hot crossings
(17 to 20 mV) and the first sample at slow_cold_high.
