# Corner crossings

The sign-off corners pair slow transistors with the low supply, the cold end
and wcs passives (ss_cold), and fast transistors with the high supply, the hot
end and bcs passives (ff_hot). The specification's ranges allow the other
pairings as well, so each block's shortest bench is run once, outside CI, at
five crossings. Every run is on the schematics of the leaf cells
(`bootswitch`, `dac_array`, `bpdrv`, `preamp`, `latch`, netlisted from xschem
into `build/xschem/`) with the kit's standard cells. No layout is extracted yet.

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

which builds the netlists and the logic, then runs each bench at each crossing
with `signoff sim benches/crossings.toml BENCH --corner CROSSING`, two runs at
a time. Each run writes its own folder `build/crossings/BENCH.CROSSING/` and
its printout to `build/crossings/BENCH.CROSSING.log`. A failed run leaves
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
| `bootswitch_startup` | sampling switch, first sample after power-up | all five |
| `bpdrv_settle` | bottom-plate driver with the array | all five |
| `comp_dynamics` | preamplifier and latch | all five |
| `comp_noise` | preamplifier and latch, estimate from `.noise` | all five |
| `top_dc` | whole converter, ten conversions from power-up | fast_hot_low |

Not run at the crossings:

- The array's linearity bench `dac_lin` is not written yet, so dnl and inl
  have no crossing figure.
- `bootswitch_leak` (the 1 ms track) is not run, so the long-track rows
  have no crossing figure.
- `comp_offset` (30 mismatch samples) and `top_sine` are not run.
- `top_dc` runs at fast_hot_low alone.

## Results

The figures below come from one run of
`make crossings CROSSINGS_OUT=build/cross/crossings`, that is
`signoff sim benches/crossings.toml BENCH --corner CROSSING` for the bench
that the figure names and the crossing of its column, on the schematics. The
switch benches start with every node at 0 V and the supplies ramping from 0 V.
No run's operating point fell back to ngspice's transient start. The tables
were written by `benches/crossings_table.py` and are copied here unchanged.

| row | figure | limit | slow_cold_high | slow_hot_low | fast_hot_low | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|
| driver_settling | `bpdrv_settle.settle_lsb` | <= 0.25 LSB | 0.0132 | 0.02434 | 0.02441 | 0.02697 | 0.01826 |
| comparator_resolution | `comp_dynamics.resolve_ns` | <= 200 ns | 16.95 | 24.64 | 14.7 | 19.77 | 13.48 |
| preamp_energy | `comp_dynamics.preamp_pj` | <= 0.3 pJ | 0.2148 | 0.1603 | 0.18 | 0.1406 | 0.2659 |
| latch_energy | `comp_dynamics.latch_pj` | <= 0.1 pJ | 0.05817 | 0.03933 | 0.05775 | 0.03611 | 0.1004 |
| comparator_kickback | `comp_dynamics.kick_residual_uv` | <= 156 uV | 0.88 | 2.15 | 36.52 | 1.03 | 33.67 |
| comparator_noise | `comp_noise.noise_uv` | <= 500 uV (stretch) | 111.6 | 182.2 | 211.9 | 115.5 | 208.9 |
| switch_ron | `bootswitch.ron_max_ohm` | <= 300 ohm | 129 | 235.3 | 199.4 | 224.7 | 142.5 |
| switch_injection | `bootswitch.injection_lsb` | <= 1 LSB | 0.2221 | 0.05165 | 0.2591 | 9.727 | 0.07462 |
| switch_droop | `bootswitch.droop_lsb` | <= 0.2 LSB | 0.00192 | 0.008576 | 0.2362 | 0.004416 | 0.2186 |
| switch_energy | `bootswitch.energy_pj` | <= 2 pJ | 0.2092 | 0.123 | 0.2331 | 0.1155 | 0.4092 |
| switch_stress | `bootswitch.stress_margin_v` | >= 0 V | 0.01367 | 0.03004 | 0.02532 | -0.3707 | 0.007686 |
| switch_junctions | `bootswitch.junction_margin_v` | >= 0 V | -0.1481 | -0.1582 | -0.1334 | -0.09825 | -0.161 |
| switch_first_sample | `bootswitch_startup.first_sample_error_mv` | <= 0.78 mV | 0.4063 | 0.0327 | 0.3757 | 14.46 | 0.101 |
| switch_startup_stress | `bootswitch_startup.stress_margin_v` | >= 0 V | 0.03363 | 0.04007 | 0.04399 | -0.3614 | 0.0382 |
| switch_startup_junctions | `bootswitch_startup.junction_margin_v` | >= 0 V | -0.5687 | -0.4726 | -0.3571 | -0.5568 | -0.3801 |
| converts_dc | `top_dc.bad_conversions` | <= 0 | not run | not run | 0 | not run | not run |
| gain_error | `top_dc.gain_error_pct` | -2 to 2 % | not run | not run | 1.017 | not run | not run |
| analog_power | `top_dc.power_uw` | <= 5 uW (row at tt only) | not run | not run | 0.2647 | not run | not run |

The converter run carries the kit flip-flop that loads `cmp`. Each run was
timed by the make target (wall time, one ngspice thread a run, two runs side
by side). The whole target took 7 min 59 s.

| bench | slow_cold_high | slow_hot_low | fast_hot_low | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|
| top_dc | not run | not run | 479 s | not run | not run |
| bootswitch | 6 s | 7 s | 6 s | 10 s | 6 s |
| bootswitch_startup | 3 s | 3 s | 2 s | 2 s | 2 s |
| bpdrv_settle | 1 s | 1 s | 2 s | 1 s | 1 s |
| comp_dynamics | 5 s | 3 s | 4 s | 4 s | 4 s |
| comp_noise | 3 s | 3 s | 2 s | 2 s | 3 s |

## Misses

The driver, the comparator's resolution, preamplifier energy, kickback and
noise, and the whole converter at fast_hot_low meet their limits at every
crossing run. The misses are listed below. Each figure is from the run above,
schematic.

| row | crossing | figure | limit | known or new |
|---|---|---|---|---|
| switch_droop | fast_hot_low | 0.236 LSB | <= 0.2 LSB | known, the pending droop row (main device's subthreshold leakage when hot) |
| switch_droop | ff_wcs_hot | 0.219 LSB | <= 0.2 LSB | known, the pending droop row |
| switch_junctions | all five | -0.098 to -0.161 V | >= 0 V | known, the pending junction row |
| switch_startup_junctions | all five | -0.357 to -0.569 V | >= 0 V | known, the pending start-up junction row |
| switch_injection | ss_bcs_cold | 9.73 LSB | <= 1 LSB | new |
| switch_stress | ss_bcs_cold | -0.371 V | >= 0 V | new |
| switch_first_sample | ss_bcs_cold | 14.46 mV | <= 0.78 mV | new |
| switch_startup_stress | ss_bcs_cold | -0.361 V | >= 0 V | new |
| latch_energy | ff_wcs_hot | 0.1004 pJ | <= 0.1 pJ | new |

The four new switch misses at ss_bcs_cold have one event in common. A
waveform of the P-side switch in the `bootswitch` run at ss_bcs_cold shows
that the hold-start edges lose their order. When smp falls at 10.5 us, `late`
rises within about 10 ns, so Mdischarge empties `mid` while the gate is
still boosted (gate 1.92 V, mid 0.37 V at 10.510 us). Mguard then sees a Vds
of 1.55 V, and the bottom plate is pulled down while the main device still
conducts, so the held sample falls from 1.000 to 0.986 V. A likely cause is
that the delay of `late` rests on a cap_cmim (Cdelay), which is smallest in
the bcs corner, while the latch that it must wait for is built of slow, cold
transistors. This reading comes from one waveform of that run and was not
tried further. At ss_cold, with wcs capacitors, the same bench meets its
injection and stress rows.

The latch energy at ff_wcs_hot is 0.4 % over its limit. In `comp_dynamics` the
latch outputs are loaded by cap_cmim stand-ins, which are largest in the wcs
corner, and the latch energy includes their charge.

The new misses are not mended here. Each one is to be either mended and kept
as a row with its crossing, or listed as pending with its reason.

Switch stress at ff_wcs_hot is met with 7.7 mV to spare, the thinnest margin
of the met rows.
