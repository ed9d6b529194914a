# POT-RADIX

POT-RADIX is a 10-bit, 50 kS/s differential SAR ADC for the diagnostic-monitoring
channel of an optical-transceiver chip, where it digitises laser bias,
monitor-photodiode power and received power. It is built in IHP SG13G2 with the
1.2 V sg13_lv devices, for a 1.08 to 1.32 V supply and -40 to 85 C.

The charge-redistribution DAC has sub-binary weights (radix 1.85), so the
converter takes 12 decisions for 10 bits. An early decision that errs within
its step's redundancy costs no code, and the logic re-weights the decisions into
a binary code. A side of the DAC holds 1025 cap_cmim units of 1.5 x 1.5 um with
the weights 1 1 2 3 6 12 22 40 74 138 254 472 (w0 is the termination). Each
switched weight is split into a high half, sampled at vref, and a low half,
sampled at 0, and a step moves the differential top-plate voltage by its weight
in units of vref/1025.

```
 vinp -[1k]-> bootswitch --topp--+-------------------+------> preamp --> latch --> cmp
                                 | dac_array (P side) |   clk_cmp ^              |
                                 +-- 21 bpdrv (vref) <-+                          v
 vinn -[1k]-> bootswitch --topn--+  dac_array (N side)          sar_logic (SystemVerilog,
                                 +-- 21 bpdrv (vref) <--------- kit inverters on vddd)
 clk 1 MHz, rst_n ----------------------------------------------> code[9:0], done, raw[11:0]
```

## Results

Every figure below comes from `.ci/run` in a clean clone (commit 22a646f,
32 min 8 s on 8 cores), which ran `signoff run signoff/pot_radix.toml` and
`signoff run signoff/dac_array.toml` side by side. The converter's rows are on
the transistors of every analog block from their schematics, with the DAC array
of each side extracted from its layout (C only). Sign-off's own table labels
these runs "schematic", because the other blocks are schematics. The corners are
tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 85 C). The worst
value over the corners is given with the corner that set it.

| row | limit | worst | corner | source | status |
|---|---|---|---|---|---|
| converts_sine, `top_sine.sndr_db` (32 conversions, 23.4 kHz, -0.5 dBFS) | >= 50 dB | 59.6 dB | tt | extracted array | met |
| converts_dc, `top_dc.bad_conversions` (from power-up, five DC inputs) | 0 | 0 | all three | extracted array | met |
| analog_power, `top_dc.power_uw` (vdda and reference charge) | <= 5 uW (stretch 2.5) | 0.39 uW | tt | extracted array | met |
| comparator_offset, `comp_offset.offset_mv`, sigma of 30 samples | <= 6 mV | 2.53 mV | ff_hot | schematic | met |
| comparator_noise, `comp_noise.noise_uv`, estimate from .noise (stretch) | <= 500 uV | 221 uV | ff_hot | schematic | met |
| dnl, `dac_lin.dnl_lsb`, 20 samples a corner | <= 0.6 LSB | 0.411 LSB | ff_hot | extracted array | met |
| inl, `dac_lin.inl_lsb`, end-point fit, 20 samples a corner | <= 1 LSB | 0.254 LSB | ff_hot | extracted array | met |
| sndr, settling_loss, model_agreement | see the specification | | | | not built (model) |
| logic_bench, logic_reset, logic slack and route | see the specification | | | | not built (logic testbench, flow) |

The project's own rows for the blocks:

| row | limit | worst | corner | source | status |
|---|---|---|---|---|---|
| gain_error, `top_dc.gain_error_pct` | within +-2 % | 1.463 % | all three | extracted array | met |
| top_plate_parasitic, share of one side's switched capacitance | <= 2 % | 1.590 % | ff_hot | extracted array | met |
| code_reversals, `dac_lin.reversals`, 20 samples a corner | 0 | 0 | all three | extracted array | met |
| half_error, `array_halves.half_error_units`, against the array's mean unit | <= 0.2 units | 0.076 units | ff_hot | extracted array | met |
| driver_settling, largest half 450 ns after a step | <= 0.25 LSB | 0.019 LSB | tt | extracted array | met |
| comparator_resolution, 0.1 LSB | <= 200 ns | 22.4 ns | ss_cold | schematic | met |
| preamp_energy, a decision | <= 0.3 pJ | 0.24 pJ | ff_hot | schematic | met |
| latch_energy, a decision | <= 0.1 pJ | 0.095 pJ | ff_hot | schematic | met |
| comparator_kickback, residual at the next decision | <= 156 uV | 41 uV | ff_hot | schematic | met |
| switch_ron, vin 0.2 to 1.0 V | <= 300 ohm | 220 ohm | ss_cold | schematic | met |
| switch_injection, differential | <= 1 LSB | 0.064 LSB | tt | schematic | met |
| switch_droop, differential in 13 us | <= 0.2 LSB | 0.248 LSB | ff_hot | schematic | missed |
| switch_energy, both switches | <= 2 pJ | 0.39 pJ | ff_hot | schematic | met |
| switch_stress, margin to vdd + 0.1 V | >= 0 V | 0.010 V | ss_cold | schematic | met |
| switch_junctions, least reverse bias | >= 0 V | -0.16 V | ss_cold | schematic | missed |
| switch_first_sample, after power-up | <= 0.78 mV | 0.15 mV | tt | schematic | met |
| switch_startup_stress | >= 0 V | 0.015 V | ss_cold | schematic | met |
| switch_startup_junctions | >= 0 V | -0.56 V | ss_cold | schematic | missed |
| switch_long_track, after 1 ms of track | <= 1.56 mV | 0.72 mV | ff_hot | schematic | met |
| switch_long_track_stress | >= 0 V | -0.17 V | ff_hot | schematic | missed |
| switch_long_track_junctions | >= 0 V | -0.53 V | ff_hot | schematic | missed |

The missed rows and every part not yet built are listed with their reasons in
`signoff/pending`, which CI prints. The plot below shows the codes of the
`top_sine` run at tt of that sign-off run (extracted array). `make demo` makes
it anew.

![Codes and spectrum of a sine on transistors at tt](doc/top_sine_tt.png)

### Layout

One side of the DAC array is drawn by `layout/dac_array.tcl` in Magic from a
placement that `layout/dac_place.py` computes from the weights in
`rtl/sar_pkg.sv`, and `make layout` writes `build/layout/dac_array.gds`. The
1025 units fill 25 columns of 41 rows on a 3.3 x 3.0 um pitch, inside a ring of
dummy units at the same pitch. Every half is placed in point-symmetric pairs
about the centre unit, which holds the termination, and each odd half keeps
three units on the centre column whose rows sum to zero. Each column has a
TopMetal1 strip over its units, and a bar over the middle row joins them and
leaves the array at its left edge, where `top` is labelled. Each unit drops from
its Metal5 plate through a Metal4 island and a Metal3 stub to a Metal2 lane
under the plates, and the lanes run to Metal3 buses below the array. A Metal4
skirt on each unit's own net lies under the row gap below it and the column gap
on its right, so the top strips see no lane and every unit carries the same
wiring to `top`. Each dummy shorts its own plates through a small TopMetal1 pad
on its far side and ties to a vss band on Metal5, so no vss conductor runs
under the strips or beside them for more than two rows. A substrate-tie ring
surrounds the block, which is 96.8 x 148.1 um (14,346 um2). Both sides take
0.029 mm2, a little over the 0.025 mm2 that the architecture's area budget
gives the two arrays.

`signoff run signoff/dac_array.toml` passes DRC, LVS (1025 units, one device a
unit, the dummies shorted) and C-only extraction in about 12 s, the `half_error`
row is met, and the planted fault `array_unit_on_neighbour` is caught by LVS.
Design notes 15, 20 to 22 and 27 record the five attempts on the half error and
the top-plate parasitic. The balance between edge and inner units is tuned to
Magic's fringe model, not to a field solver. The converter simulates this
extraction on both sides.

The project writes no DRC script of its own for the latch-up rule LU.b and the
wide-line spacing rules, which the specification asks for as well. The sign-off
command's DRC runs the kit's deck, whose front run holds LU.b and whose back run
holds the metal rules, and the project never duplicates a sign-off check.

![Centroid map of the drawn array](doc/dac_array_layout.png)

The corner crossings (slow and cold at high supply, slow and fast hot at low
supply, and devices against passives) are run by `make crossings` outside CI.
`doc/crossings.md` tables their figures, with the array's linearity on 20
samples at each crossing. Beyond the switch rows that miss at the sign-off
corners too, the switch misses four rows at ss devices with bcs passives, cold
and at low supply, which `signoff/pending` lists after three attempts.

### Bench times

Each bench was timed once with `signoff sim` on this machine, one ngspice
thread a run, with the extracted array where the bench holds it. Three benches
are over their CPU budgets, as the design notes record.

| bench | time | budget |
|---|---|---|
| top_sine (32 conversions, tt) | 27 min 31 s | 10 min |
| top_dc (ten conversions from power-up, ss_cold, 20 ns step cap) | 9 min 34 s | 4 min |
| dac_lin | about 1.5 s a sample | 20 s a sample |
| top_parasitic | about 3 s | |
| array_halves | about 3 s | |
| comp_offset | 10.4 s a sample (ss_cold) | 5 s a sample |
| comp_noise | 3.4 s | |
| comp_dynamics (a kit flip-flop on each latch output) | 12 to 20 s | |
| bootswitch, bootswitch_startup, bootswitch_leak | 7.6 s, 3.3 s, 8.2 s | |
| bpdrv_settle | 2 to 4 s | |
| logic_cosim (outside sign-off) | 58 s | |

The whole `.ci/run` took 32 min 8 s on 8 cores (commit 22a646f), against an aim
of 30 min. `top_sine` at tt sets it (26 min 42 s in that run), and the DC and
linearity runs at the other corners run beside it (`top_dc` took about 8.5 min
a corner). On a slower machine (8 cores at 2 GHz) the run of commit 57da3c7
took 66 min 38 s and `top_dc` took about 14 min alone at ss_cold, so `top_dc`
and `top_sine` now carry time-outs of 45 and 100 minutes (design note 29).

## Commands

You need the sign-off command `signoff`, ngspice with its XSPICE and Icarus
co-simulation libraries, xschem, Magic, Icarus Verilog and the IHP SG13G2 PDK under
`$PDK_ROOT`. Only a `signoff run` that ends in SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN has failed only on the rows listed in
`signoff/pending`.

| command | what it does |
|---|---|
| `make check` | netlists the cells, draws the array, compiles the logic, runs the logic check and pytest, then `signoff run` on each configuration in `signoff/`, side by side (the test command of CI) |
| `make layout` | draws one side of the DAC array into `build/layout/dac_array.gds` |
| `make crossings` | runs each block's shortest bench at the corner crossings, outside CI |
| `make demo` | converts a sine on transistors at tt and writes `doc/top_sine_tt.png` with its codes and spectrum |

`make sim BENCH=top_dc CORNER=ss_cold` runs one bench at one corner while you
work, and `make logic-cosim` runs the co-simulated logic with its kit inverters
alone.

## Interface

| port | direction | description |
|---|---|---|
| vinp, vinn | in | differential input, 0.6 V common mode, 1.6 Vpp full scale |
| vref | in | 0.8 V reference, supplies the bottom-plate drivers only |
| clk | in | 1 MHz clock, 20 clocks a conversion |
| rst_n | in | reset, active low. The first track starts on the third rising clock edge after its release |
| code[9:0] | out | offset-binary code, registered in clock 19 |
| done | out | high for clock 19 of each conversion |
| raw[11:0] | out | the 12 decisions, raw[11] first, for a later foreground calibration |
| vdda, vddd, vss | supply | analog 1.2 V, logic 1.2 V, ground |

A conversion tracks in clocks 0 to 6 and the switch opens on the falling edge
in clock 6. Clocks 7 to 18 take the 12 decisions, each fired by the rising edge
of the comparator clock and taken by the logic on the falling edge. The code
is held at 1023 where the weighted sum reaches 1024, and beyond full scale the
code holds at 0 or 1023.

## Simulation

Every analog block is simulated as transistors from its xschem schematic, on
the PDK's corner models. The logic runs in Icarus Verilog inside ngspice
through d_cosim, and each signal that it sends to the core passes through a
kit `sg13g2_inv_1` on vddd, so the core sees real edges and loads. The
whole-converter benches ramp the supplies from 0 V with every node at 0 V at
the start, feed the inputs through 1 kohm a side and the reference through
100 ohm with no outside decoupling, and clock the logic through two kit
inverters. The DAC array of each side is the extraction (C only) of the drawn
array, so it brings its own wiring. The core adds estimated wire loads only
for what no drawn block holds, from the kit's `cparasitic` model: 10 fF a top
plate for the route from the array to the switch and the preamplifier, and
5 fF on the comparator clock. The netlists leave the junction areas unset, so the
PDK's sg13_lv subcircuits compute them from the width and the finger count.

The comparator noise is an estimate from `.noise`, because ngspice has no
periodic noise analysis and its devices are silent in transient.

## Repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells. `dac_array.sch` is typed out by `gen_dac_array.py` from the weights in `rtl/sar_pkg.sv` |
| `spice/` | `pot_radix_core.spice`, both sides with 42 drivers, the comparator and the estimated wire loads, and the co-simulation wrapper of the logic |
| `rtl/`, `tb/cosim/` | SAR logic and its weight package, the d_cosim wrapper and an Icarus check |
| `layout/` | the array's Magic script, its placement and its picture script |
| `benches/` | ngspice benches run by `signoff`, with their post-processing scripts, and the crossing runs |
| `model/` | code-record measurements (SNDR, conversion checks) |
| `signoff/` | the configuration, the locked limits (a copy, unchanged) and `pending` |
| `tests/` | pytest tests and, in `faults/`, the planted faults |
| `doc/` | design notes, design review, plots |

Python packages are listed in `requirements.txt` and installed by `.ci/run`.
