# Corner crossings

The sign-off corners pair slow transistors with the low supply, the cold end
and wcs passives (ss_cold), and fast transistors with the high supply, the hot
end and bcs passives (ff_hot). The specification's ranges allow the other
pairings as well, so each block's shortest bench is run once, outside CI, at
five crossings. The leaf cells `bootswitch`, `bpdrv`, `preamp` and `latch` are
their schematics, netlisted from xschem into `build/xschem/`, with the kit's
standard cells. The array `dac_array` is its drawn layout
(`build/layout/dac_array.gds`, written by `make layout`), extracted with
capacitances only, in every bench that holds it (`dac_lin`, `bpdrv_settle`
and `top_dc`).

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
| `bootswitch_startup` | sampling switch, first sample after power-up and after 1 ms of reset | all five |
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

The switch rows and the switch times come from the second switch as changed
in design note 38. Each is one run of `signoff sim
benches/crossings.toml BENCH --corner CROSSING --out build/x5_SHORT_CROSSING`
for `bootswitch`, `bootswitch_startup` and `bootswitch_leak` at each crossing,
four runs side by side, with the logs gathered under the names that
`benches/crossings_table.py` reads and the rows copied from its table
unchanged. `make crossings` was not run for them.

| row | figure | limit | slow_cold_high | slow_hot_low | fast_hot_low | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|
| dnl | `dac_lin.dnl_lsb` | <= 0.6 LSB | 0.3955 | 0.3955 | 0.3955 | 0.4127 | 0.3822 |
| inl | `dac_lin.inl_lsb` | <= 1 LSB | 0.2458 | 0.2456 | 0.2454 | 0.2562 | 0.2376 |
| code_reversals | `dac_lin.reversals` | <= 0 | 0 | 0 | 0 | 0 | 0 |
| driver_settling | `bpdrv_settle.settle_lsb` | <= 0.25 LSB | 0.01204 | 0.02242 | 0.02242 | 0.02428 | 0.01685 |
| comparator_resolution | `comp_dynamics.resolve_ns` | <= 200 ns | 16.75 | 24.22 | 14.36 | 19.57 | 13.14 |
| preamp_energy | `comp_dynamics.preamp_pj` | <= 0.3 pJ | 0.2147 | 0.1602 | 0.1801 | 0.1406 | 0.2659 |
| latch_energy | `comp_dynamics.latch_pj` | <= 0.1 pJ | 0.05553 | 0.03722 | 0.05379 | 0.03453 | 0.09514 |
| comparator_kickback | `comp_dynamics.kick_residual_uv` | <= 156 uV | 0.94 | 2.13 | 36.62 | 1.02 | 33.62 |
| comparator_noise | `comp_noise.noise_uv` | <= 500 uV (stretch) | 114.7 | 182.7 | 218.5 | 115.6 | 210.2 |
| switch_ron | `bootswitch.ron_max_ohm` | <= 300 ohm | 159.2 | 288.1 | 241.4 | 269.9 | 2199 (missed) |
| switch_injection | `bootswitch.injection_lsb` | <= 1 LSB | 0.4725 | 0.4526 | 0.4335 | 0.4258 | 0.3537 |
| switch_droop | `bootswitch.droop_lsb` | <= 0.2 LSB | 0.001344 | 0.006912 | 0.1967 | 6.673 (missed) | 0.4828 (missed) |
| switch_energy | `bootswitch.energy_pj` | <= 2 pJ | 0.8583 | 0.571 | 1.447 | -0.08536 | 2.512 (missed) |
| switch_stress | `bootswitch.stress_margin_v` | >= 0 V | -0.01232 (missed) | -0.02612 (missed) | -0.006953 (missed) | -0.2426 (missed) | -0.02508 (missed) |
| switch_junctions | `bootswitch.junction_margin_v` | >= 0 V | -0.1229 (missed) | -0.1017 (missed) | -0.08514 (missed) | -0.4146 (missed) | -0.1251 (missed) |
| switch_first_sample | `bootswitch_startup.first_sample_error_mv` | <= 0.78 mV | 0.7298 | 0.7049 | 0.659 | 200.9 (missed) | 0.553 |
| switch_startup_stress | `bootswitch_startup.stress_margin_v` | >= 0 V | -0.1428 (missed) | -0.09879 (missed) | -0.06404 (missed) | -0.2466 (missed) | -0.04103 (missed) |
| switch_startup_junctions | `bootswitch_startup.junction_margin_v` | >= 0 V | -0.5359 (missed) | -0.4314 (missed) | -0.3098 (missed) | -0.5285 (missed) | -0.326 (missed) |
| switch_long_track | `bootswitch_leak.long_track_error_mv` | <= 1.56 mV | 0.5044 | 0.4093 | 0.6001 | 198.5 (missed) | 2.011 (missed) |
| switch_long_track_stress | `bootswitch_leak.stress_margin_v` | >= 0 V | 0.003858 | -0.02669 (missed) | -0.00769 (missed) | -0.0105 (missed) | -0.01157 (missed) |
| switch_long_track_junctions | `bootswitch_leak.junction_margin_v` | >= 0 V | -0.1137 (missed) | -0.09977 (missed) | -0.1526 (missed) | -0.114 (missed) | -0.6327 (missed) |
| converts_dc | `top_dc.bad_conversions` | <= 0 | not run | not run | 0 | not run | not run |
| gain_error | `top_dc.gain_error_pct` | -2 to 2 % | not run | not run | 1.463 | not run | not run |
| analog_power | `top_dc.power_uw` | <= 5 uW (row at tt only) | not run | not run | 0.3903 | not run | not run |

| bench | slow_cold_high | slow_hot_low | fast_hot_low | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|
| top_dc | not run | not run | 521 s | not run | not run |
| bootswitch | 18 s | 18 s | 18 s | 18 s | 19 s |
| bootswitch_startup | 724 s | 653 s | 618 s | 716 s | 663 s |
| bootswitch_leak | 152 s | 148 s | 147 s | 149 s | 196 s |
| bpdrv_settle | 2 s | 3 s | 3 s | 4 s | 3 s |
| comp_dynamics | 8 s | 7 s | 6 s | 7 s | 6 s |
| comp_noise | 2 s | 2 s | 2 s | 2 s | 2 s |
| dac_lin | 32 s | 26 s | 30 s | 37 s | 29 s |

The five comparator rows and the `comp_dynamics` and `comp_noise` times come
from a later run of those two benches alone at every crossing, after the latch
change of design note 33 (`make crossing-runs CROSSING_RUNS="..."
CROSSINGS_OUT=build/crossings_comp` with the ten comparator runs, 23 s, two runs
side by side). They were copied into the table by hand from that run's logs.

## Misses

The array's linearity, the driver, the comparator and the converter's gain
error meet their rows at every crossing run. Every switch row that misses at a
crossing is listed below, from the second switch's runs.

| row | crossings | figure | limit | note |
|---|---|---|---|---|
| switch_ron | ff_wcs_hot | 2199 ohm | <= 300 ohm | see below |
| switch_droop | ss_bcs_cold, ff_wcs_hot | 6.67 LSB, 0.483 LSB | <= 0.2 LSB | missed at ff_hot too |
| switch_energy | ff_wcs_hot | 2.51 pJ | <= 2 pJ | missed at ff_hot too |
| switch_stress | all five | -0.007 to -0.243 V | >= 0 V | missed at ss_cold and ff_hot too |
| switch_junctions | all five | -0.085 to -0.415 V | >= 0 V | missed at the sign-off corners too |
| switch_first_sample | ss_bcs_cold | 200.9 mV | <= 0.78 mV | missed at ss_cold too |
| switch_startup_stress | all five | -0.041 to -0.247 V | >= 0 V | missed at the sign-off corners too |
| switch_startup_junctions | all five | -0.310 to -0.536 V | >= 0 V | missed at the sign-off corners too |
| switch_long_track | ss_bcs_cold, ff_wcs_hot | 198.5 mV, 2.01 mV | <= 1.56 mV | see below |
| switch_long_track_stress | slow_hot_low, fast_hot_low, ss_bcs_cold, ff_wcs_hot | -0.008 to -0.027 V | >= 0 V | missed at ss_cold too |
| switch_long_track_junctions | all five | -0.100 to -0.633 V | >= 0 V | missed at the sign-off corners too |

At ss_bcs_cold the step on ctl is too small for the hold edge, so the switch
does not open (droop 6.67 LSB, and the first sample and the long track follow
the input step). At ff_wcs_hot the gate stays on the top plate in hold (Ron
2199 ohm, a boost of 0.54 V at the start of the long track). Design note 38
gives the window of Cstep that these two crossings leave, and the overshoot of
the vdda domain's logic nodes that sets the stress and junction rows. These
cases are not mended.

The latch energy at ff_wcs_hot meets its row (0.0951 pJ against 0.1 pJ) with
each latch output loaded as the routed logic loads `cmp`, a kit `sg13g2_buf_1`
and 6.7 fF of wire, on the lighter latch of design note 33.
