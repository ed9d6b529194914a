# POT-RADIX

POT-RADIX is a 10-bit, 50 kS/s differential SAR ADC for the diagnostic-monitoring
channel of an optical-transceiver chip, where it digitises laser bias,
monitor-photodiode power and received power. It is built in IHP SG13G2 with the
1.2 V sg13_lv devices, for a 1.08 to 1.32 V supply and -40 to 85 C.

| spec row | limit | worst | corner | source | status |
|---|---|---|---|---|---|
| dnl, `dac_lin.dnl_lsb`, 20 mismatch draws, each at every corner | <= 0.6 LSB | 0.256 LSB | ff_hot | model on the extracted array's weights | met |
| inl, `dac_lin.inl_lsb`, end-point fit, the same 20 draws | <= 1 LSB | 0.177 LSB | ss_cold | model on the extracted array's weights | met |
| sndr, `model.sndr_db`, 4096 conversions at 24.9 kHz, -0.5 dBFS | >= 56 dB | 60.77 dB | ff_hot | model on extracted leaves | met |
| settling_loss, `model.settling_loss_db`, 40.5 units at decision 2 | <= 1 dB | 0.008 dB | tt | model on extracted leaves | met |
| comparator_offset, `comp_offset.offset_mv`, sigma of 30 samples | <= 6 mV | 2.57 mV | ff_hot | extracted comparator | met |
| analog_power, `top_dc.power_uw`, vdda and reference charge | <= 5 uW | 0.398 uW | tt | extracted core | met |
| model_agreement, `agree.max_diff_lsb`, five DC inputs | <= 1 LSB | 1 LSB | ff_hot | extracted core and model | met |
| sndr_stretch, `model.sndr_db` (stretch) | >= 59 dB | 60.77 dB | ff_hot | model on extracted leaves | met |
| analog_power_stretch, `top_dc.power_uw` (stretch) | <= 2.5 uW | 0.398 uW | tt | extracted core | met |
| comparator_noise, `comp_noise.noise_uv`, estimate from .noise (stretch) | <= 500 uV | 196 uV | ff_hot | extracted comparator | met |
| converts_sine, `top_sine.sndr_db`, 32 conversions at 23.4 kHz | >= 50 dB | 62.56 dB | tt | extracted core | met |
| converts_dc, `top_dc.bad_conversions`, from power-up | 0 | 0 | all three | extracted core | met |
| logic_bench, `logic_tb.failures` | 0 | 0 | RTL | Icarus | met |
| logic_reset, `logic_tb.unknown_after_reset` | 0 | 0 | RTL | Icarus | met |
| logic_setup_slack, `logic_flow.setup_slack_ns`, 5 % derate | >= 0 ns | 48.35 ns | slow Liberty | routed logic | met |
| logic_hold_slack, `logic_flow.hold_slack_ns`, 5 % derate | >= 0 ns | 0.125 ns | fast Liberty | routed logic | met |
| logic_route, `logic_flow.route_violations` | 0 | 0 | | routed logic | met |
| logic_power, `logic_flow.power_uw` (reported) | | 5.18 uW | typical Liberty | routed logic | reported |

The table comes from one `.ci/run` in a clean clone of commit cbd1356
(76 min 54 s on 8 cores), which ran the six configurations in `signoff/` side by
side, at tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V,
85 C). "Extracted core" means that the converter's benches simulate every
analog leaf (both DAC arrays, both switches, the 42 bottom-plate drivers, the
preamplifier and the latch) as extracted from its layout with its
capacitance, and the standard cells of the logic wrapper as kit netlists.
"Extracted comparator" and "extracted switch" name the leaves that a short
bench holds. "Model" is the Python behavioural model on block parameters that
its bench simulates at that corner on the same extracted leaves. Sign-off's
own table labels every ngspice run "schematic". Only a `signoff run` that
ends in SIGNOFF PASS is signed off. The five leaf configurations
(`dac_array`, `bootswitch`, `bpdrv`, `preamp` and `latch`) end in SIGNOFF
PASS, and `signoff/pot_radix.toml` in SIGNOFF OPEN: 32 of its 36 spec items pass, and the four that fail are switch rows (droop and the three junction rows). Of the four planted faults, `driver_long_pmos` is not caught (the model's SNDR with it is 60.76 dB at worst, ff_hot). `bootcap_on_vss`, which labels the bootstrap capacitor's bottom plate vss in the switch's schematic and layout script, takes the model's SNDR to 22.7 dB at tt and at most 43.6 dB elsewhere, so `sndr` catches it, and `comparator_min_pair`, drawn into the preamplifier's layout, takes the offset's sigma to 47.5 mV.
Every unmet item is listed in `signoff/pending`, which CI prints.
`doc/datasheet.md` gives the ports, timing, transfer, figures of merit,
weights, area and plots.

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

## Design results

The project's own rows hold the blocks to the budgets of the design, in the same
run, at all three corners.

| row | limit | worst | corner | source | status |
|---|---|---|---|---|---|
| gain_error, `top_dc.gain_error_pct`, end points | within +-2 % | 1.909 % | ff_hot | extracted core | met |
| top_plate_parasitic, share of one side's switched capacitance | <= 2 % | 1.916 % | ff_hot | extracted core | met |
| nominal_dnl, `dac_lin_nominal.dnl_lsb`, no mismatch draw | <= 0.1 LSB | 0.051 LSB | ff_hot | model on the extracted array's weights | met |
| code_reversals, `dac_lin.reversals`, 20 draws | 0 | 0 | all three | model on the extracted array's weights | met |
| mismatch_sndr, `dac_lin.sndr_db`, the model's sine through each draw's weights, no noise | >= 56 dB | 61.35 dB | ss_cold | model on the extracted array's weights | met |
| half_error, `array_halves.half_error_units`, against the array's mean unit | <= 0.2 units | 0.041 units | ff_hot | extracted array | met |
| driver_settling, largest half 450 ns after a step | <= 0.25 LSB | 0.019 LSB | tt | extracted driver and array | met |
| comparator_resolution, 0.1 LSB | <= 200 ns | 28.7 ns | ss_cold | extracted comparator | met |
| preamp_energy, a decision | <= 0.3 pJ | 0.247 pJ | ff_hot | extracted comparator | met |
| latch_energy, a decision, loaded as the routed logic loads cmp | <= 0.1 pJ | 0.0854 pJ | ff_hot | extracted comparator | met |
| comparator_kickback, residual at the next decision | <= 156 uV | 41 uV | ff_hot | extracted comparator | met |
| switch_ron, vin 0.2 to 1.0 V | <= 300 ohm | 256 ohm | ss_cold | extracted switch | met |
| switch_injection, differential | <= 1 LSB | 0.384 LSB | tt | extracted switch | met |
| switch_droop, differential in 13 us | <= 0.2 LSB | 0.233 LSB | ff_hot | extracted switch | missed |
| switch_energy, both switches | <= 2 pJ | 1.18 pJ | ff_hot | extracted switch | met |
| switch_stress, margin to vdd + 0.1 V | >= 0 V | 0.010 V | ff_hot | extracted switch | met |
| switch_junctions, least reverse bias | >= 0 V | -0.203 V | ff_hot | extracted switch | missed |
| switch_first_sample, after power-up, driven by the logic | <= 0.78 mV | 0.671 mV | tt | extracted switch | met |
| switch_startup_stress, with 1 ms of reset | >= 0 V | 0.011 V | ff_hot | extracted switch | met |
| switch_startup_junctions, with 1 ms of reset | >= 0 V | -0.600 V | ss_cold | extracted switch | missed |
| switch_long_track, after 1 ms of track | <= 1.56 mV | 0.422 mV | ss_cold | extracted switch | met |
| switch_long_track_stress | >= 0 V | 0.009 V | ff_hot | extracted switch | met |
| switch_long_track_junctions | >= 0 V | -0.631 V | ff_hot | extracted switch | missed |

Each leaf's own configuration holds one row on that leaf alone, on its own
short bench: the switch's Ron (256.0 ohm at ss_cold, limit 300 ohm), the
driver's settling of the largest half (0.00026 LSB, limit 0.25 LSB), the
preamplifier's energy a decision (0.247 pJ at ff_hot, limit 0.3 pJ) and the
latch's (0.0815 pJ at ff_hot, limit 0.1 pJ), all extracted, in the same run.

### Sampling switch

The converter samples through the first bootstrapped switch. In track a PMOS
latch on its 384 fF bootstrap capacitor holds the 6 um main device's gate at
the input plus the stored charge. At the hold edge a kick flips that latch,
and a slow copy of smp_b (`late`) then empties the capacitor's bottom plate
and the gate. The kick comes from a small driver inside the cell (two
inverters from smp_b onto Ckick), so it rises in about 50 ps whatever edge the
logic gives smp_b, and a 74 fF capacitor from the bottom plate to vss takes
the kick's share there (design notes 42 and 44). The cell has a `clk` pin for a pump,
which this switch leaves unconnected.

`bootswitch_startup` drives both switches from the logic wrapper itself, from
the supply ramp through the first sample and then through 1 ms of reset, and
reads every sample after a 0.1 V input step that comes 0.2 us after the hold
edge, so a switch that has not opened shows the step as error. Without the
cell's own kick driver the switch opened late when the logic drove it
(design note 40). The `bootswitch` and `bootswitch_leak` decks drive smp and
smp_b from kit `sg13g2_buf_2` cells.

A second switch, with an NMOS charge device whose gate is pumped from `clk` and
a gate that is turned over inside the bootstrap domain, was taken through five
attempts (design notes 34 to 39). It met Ron, injection and the long-track
error, and droop in one attempt, but it missed switch_energy and switch_stress,
which the converter's switch meets, so it is not in the converter.

The plot below shows the codes of the `top_sine` run at tt of that run
(extracted core). `make demo` makes it anew.

![Codes and spectrum of a sine on transistors at tt](doc/top_sine_tt.png)

### Layout

One side of the DAC array is drawn by `layout/dac_array.tcl` in Magic from a
placement that `layout/dac_place.py` computes from the weights in
`rtl/sar_pkg.sv`, and `make layout` writes `build/layout/dac_array.gds`. The
1025 units fill 25 columns of 41 rows on a 3.3 x 3.0 um pitch, inside a ring of
dummy units at the same pitch. Every half is placed in point-symmetric pairs
about the centre unit, which holds the termination, and each odd half keeps
three units on the centre column whose rows sum to zero. Each column has a
TopMetal1 strip over its units that runs on over the end rows, and a bar over
the top dummy row joins the strips and leaves the array at its left edge, where
`top` is labelled. Each unit drops from
its Metal5 plate through a Metal4 island and a Metal3 stub to a Metal2 lane
under the plates, and the lanes run to Metal3 buses below the array. A Metal4
skirt on each unit's own net lies under the row gap below it and the column gap
on its right, so the top strips see no lane and every unit carries the same
wiring to `top`. Each dummy shorts its own plates through a small TopMetal1 pad
on its far side and ties to a vss band on Metal5, so no vss conductor runs
under the strips or beside them for more than two rows. A substrate-tie ring
surrounds the block, which is 97.2 x 152.5 um (14,817 um2). Both sides take
0.030 mm2, a little over the 0.025 mm2 that the architecture's area budget
gives the two arrays. The wiring is evened so that every unit carries 0.27 to
0.33 fF to the top plate against 0.30 fF inside (design note 47).

`signoff run signoff/dac_array.toml` passes DRC, LVS (1025 units, one device a
unit, the dummies shorted) and C-only extraction in about 12 s, the `half_error`
row is met, and the planted fault `array_unit_on_neighbour` is caught by LVS.
Design notes 15, 20 to 22 and 27 record the five attempts on the half error and
the top-plate parasitic. The balance between edge and inner units is tuned to
Magic's fringe model, not to a field solver. The converter simulates this
extraction on both sides.

The other leaves are drawn by one script each in Magic, from the sizes in
their schematic's netlist, and `make layout` writes their GDS under
`build/layout/`. The switch (`layout/bootswitch.tcl`) stands in one row with
its capacitors from cap_cmim over a Metal3 channel, pgate and kick on short
bars below the row and Ckick under the pgate devices, because every
femtofarad on pgate weakens the hold kick (design note 44). The preamplifier
and the latch (`layout/preamp.tcl`, `layout/latch.tcl`) paint the rows of a
Python placer (`layout/preamp_place.py`, `layout/latch_place.py` on
`layout/leaf_place.py`), each a left half and its mirror image with p and n
exchanged, the input pair and the cross pairs in common centroid with
dummies, and each pair of nets crossing once on the axis, so that neither
leaf carries an offset of its wiring (design note 46). The bottom-plate driver
(`layout/bpdrv.tcl`) is one inverter, which the core repeats 42 times. Each
leaf passes DRC, LVS and C-only extraction in its own configuration, and the
drawn leaves take 0.036 mm2 of the 0.06 mm2 core budget (the datasheet's
Area). `make pictures` renders each leaf from its GDS into `doc/`.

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

### Model

`model/converter.py` is a behavioural model of the converter, one function an
equation. It samples the input with kT/C noise of both sides and the switch's
tracking lag through the source and its measured on-resistance, adds the
switch's sampling offset and its droop over the hold, takes each step of the
DAC from the measured half capacitances of each side with the top-plate
parasitic as attenuation, leaves the unsettled part of every earlier step as
exp(-(t - delay)/tau) on the residue that a decision sees, decides with the
comparator's offset and Gaussian noise, and re-weights the decisions with the
weights of `rtl/sar_pkg.sv`, as the logic does.

Its parameters come from block simulations that the bench makes at the same
corner (`model/blocks.py`), through the corner's models and netlists:

| parameter | simulation |
|---|---|
| half capacitances, termination and top-plate parasitic of each side | both extracted arrays by AC, top plates loaded as in the core |
| settling delay and tail time constant of a high half falling and a low half rising | the largest halves stepped through their drivers, tail fitted between 10 % and 1 % |
| on-resistance, sampling offset and droop in 13 us, each at nine levels over the input range | both switches into their arrays, a staircase while tracking, then nine samples, each held while the input moves to the far end of the range |
| comparator noise | the `comp_noise` deck, an estimate from `.noise` |

The `model` bench converts a coherent sine of 4096 conversions (2039 cycles,
24.9 kHz, -0.5 dBFS, fixed seed) with a comparator offset at the offset row's
6 mV, prints its SNDR, and converts it again with 40.5 units of settling error
at decision 2 for `settling_loss`. The `agree` bench converts the five DC inputs
of `top_dc` once each on transistors in one run from power-up, with the logic
co-simulated, and the same five through the model with no noise and no offset.

The droop that the model's switch deck reads moves by up to 0.35 LSB with the
step cap of the transient, and the sampling offsets do not (design notes 31 and
41). The deck keeps a 5 ns cap, and the switch_droop row is judged on the
`bootswitch` deck, whose array is a single `cap_cmim` instance.

`dac_lin` also converts the model's sine through each mismatch sample's
measured static transfer, with its quantisation and weights only (no noise,
offset, settling or switch), and prints its SNDR for the `mismatch_sndr` row.
The 20 mismatch samples are 20 draws, each run at the three corners, because
sign-off seeds a sample by its number.

### Logic layout

The logic is placed and routed by the stock ORFS flow of ihp-sg13g2 (`flow/`,
`make flow`), and the bench `logic_flow` times the routed netlist with the
flow's extracted parasitics in OpenSTA, once with the slow and once with the
fast Liberty alone, with 5 % early and late derates. The figures below come
from the CI run of commit cbd1356.

| figure | value |
|---|---|
| worst setup slack | 48.35 ns (slow Liberty), an output against its 50 ns budget |
| worst hold slack | 0.125 ns (fast Liberty) |
| clock gate ahead of `clk_cmp`, enable after the falling clock | 0.20 ns (fast) |
| cell area | 7,228 um2, 613 cells with 56 flip-flops |
| power at the typical Liberty, 1 MHz | 5.18 uW |
| load on `cmp` | 4.39 fF, the port buffer `sg13g2_buf_1` and its wire |

The constraints in `flow/sar_logic.sdc` follow the conversion timing. `cmp` is
valid 210 ns after the rising clock edge (the 200 ns of the comparator's
resolution row and 10 ns for the clock gate and the kit inverters). Every other
output must settle within 50 ns of the clock edge that launched it, into 5 fF.
`rst_n` is asynchronous and is bounded to 50 ns into its synchroniser, and its
path to the outputs, which it forces to their reset state, has no clock edge to
meet. OpenSTA infers no clock gating check on a gate whose output reaches only
a port, so the bench takes the enable's margins from the arrivals at the gate's
inputs and counts them in the setup and hold slack. Power uses 0.3 transitions
a clock on `cmp` and `rst_n` held high, and OpenSTA propagates the activity to
every other net. No gate-level simulation has set the activity.

The 5.18 uW counts the clock pin of every flip-flop about twice. The typical
Liberty gives that pin six state-dependent power groups and one without a
condition, and OpenSTA adds the unconditional group on top of the others. An
idle `sg13g2_dfrbpq_1` then shows about 55 nW at 1 MHz, where the tables give 21
to 32 fJ a cycle. Counted once, the logic takes about 3.4 uW, 80 % of it clock, by the design
review's recount of the same flow run (Design review, R26), which no bench of
the project repeats.
The reported row keeps the flow's figure until the logic is rebuilt with gated
register banks and a power that counts each event once.

The flow's own `lvs` target fails as installed and is not run. A hand run of
the flow's `make drc` (the kit's minimal KLayout deck) on an earlier routed
layout gave 15 markers, all of them density and fill rules, which the block
without fill cannot meet alone. Both Liberty corners use the one SPEF that the
flow extracts with its nominal rules.

### Bench times

Each bench was timed once with `signoff sim` on this machine when it was
written, one ngspice thread a run. The times of the CI run of commit cbd1356,
on every leaf extracted, are taken from the first and last file of each run
folder, with every configuration's benches and the faults' reruns sharing
the 8 cores. Design note 43 gives `top_sine` on the extracted leaves before
their keys landed.

| bench | time when written | in the CI run | budget |
|---|---|---|---|
| top_sine (32 conversions, tt) | 27 min 31 s (schematic leaves), 25 min 39 s (extracted leaves) | 49 min 13 s | 10 min |
| top_dc (ten conversions from power-up, 20 ns step cap) | 9 min 34 s (ss_cold) | 15.5 to 16.8 min a corner | 4 min |
| agree (five conversions from power-up, then the model's blocks) | 4 min 59 s (tt) | 12.7 to 14.8 min a corner | one conversion an input |
| model (block simulations with nine switch holds, two model records) | 2 min 8 s (tt) | 7.9 to 8.8 min a corner | |
| dac_lin, 20 draws at three corners | about 1.35 s a sample | 36 s in all | 20 s a sample |
| top_parasitic, dac_lin_nominal, array_halves | about 3 s each | 1 s or less | |
| comp_offset, 30 samples at three corners | 10.4 s a sample (ss_cold) | 9.5 min in all | 5 s a sample |
| comp_noise | 3.4 s | 1 to 4 s | |
| comp_dynamics | 7 s | 10 to 11 s | |
| bootswitch, bootswitch_leak | 7.6 s, 8.2 s | 15 to 18 s, 2.5 to 4.9 min | |
| bootswitch_startup (the logic, power-up and 1 ms of reset) | 6 to 7 min | 10.8 to 13.3 min | |
| bpdrv_settle | 2 to 4 s | under 1 s | |
| logic_tb (testbench and reset test in Icarus) | 16 s | 12 s | |
| logic_flow (ORFS on two cores, then OpenSTA) | 2 min 9 s | 2 min 34 s | 3 min for the flow |
| logic_cosim (outside sign-off) | 58 s | | |

The whole `.ci/run` of commit cbd1356 took 76 min 54 s on 8 cores, against an aim
of 30 min. `top_sine` at tt sets it, and the other benches and the faults'
reruns run beside it. The converter's long benches took about twice their
time in the CI run of commit cf22e3d, which simulated every leaf but the
array as a schematic. That comparison does not separate the extraction from
the load of the other runs, and where the time goes (ngspice's step control on
the extracted netlists, what each deck saves) has not been studied, which
`signoff/pending` lists. `top_dc` and `top_sine` carry
time-outs of 45 and 100 minutes (design note 29), and `agree` one of 45
minutes.

## Commands

You need the sign-off command `signoff`, ngspice with its XSPICE and Icarus
co-simulation libraries, xschem, Magic, Icarus Verilog, Yosys, OpenROAD with
OpenSTA, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME` (CI looks in
`/opt/orfs/flow` when it is not set) and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a `signoff run` that ends in SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN has failed only on the rows listed in
`signoff/pending`.

| command | what it does |
|---|---|
| `make check` | netlists the cells, draws the array, compiles the logic, runs the logic testbench and pytest, then `signoff run` on each configuration in `signoff/`, side by side (the test command of CI) |
| `make layout` | draws one side of the DAC array and every leaf (switch, driver, preamplifier, latch) into `build/layout/` |
| `make pictures` | renders each drawn leaf from its GDS and the array's centroid map into `doc/` |
| `make crossings` | runs each block's shortest bench at the corner crossings, outside CI |
| `make flow` | places and routes the logic with ORFS into `build/flow`, outside sign-off |
| `make logic_tb` | runs the logic testbench and the reset test in Icarus |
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
| rst_n | in | reset, active low, forces every output to its reset state at once. The first track starts on the third rising clock edge after its release |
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
kit `sg13g2_inv_1` on vddd, so the core sees real edges and loads. `cmp` drives
the port buffer that the routed logic puts there, a kit `sg13g2_buf_1`, with
4.7 fF of wire. The switches' `clk` pin takes the clock through a kit
`sg13g2_buf_1` in the wrapper, because a pump on that pin must run while rst_n
holds the logic. The first switch, which the converter uses, leaves the pin
unconnected inside. The whole-converter benches ramp the supplies from 0 V with every node at 0 V at
the start, feed the inputs through 1 kohm a side and the reference through
100 ohm with no outside decoupling, and clock the logic through two kit
inverters. The DAC array of each side is the extraction (C only) of the drawn
array, so it brings its own wiring. The core adds estimated wire loads only
for what no drawn block holds, from the kit's `cparasitic` model: 10 fF a top
plate for the route from the array to the switch and the preamplifier, 2 fF
on `cmp` and 5 fF on the comparator clock. The netlists leave the junction areas unset, so the
PDK's sg13_lv subcircuits compute them from the width and the finger count.

The comparator noise is an estimate from `.noise`, because ngspice has no
periodic noise analysis and its devices are silent in transient.

## Repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells. `dac_array.sch` is typed out by `gen_dac_array.py` from the weights in `rtl/sar_pkg.sv` |
| `spice/` | `pot_radix_core.spice`, both sides with 42 drivers, the comparator and the estimated wire loads, and the co-simulation wrapper of the logic |
| `rtl/`, `tb/` | SAR logic and its weight package, the d_cosim wrapper (`tb/cosim/`), and the logic testbench and reset test (`tb/logic/`) |
| `flow/` | ORFS configuration, constraints and run script of the logic, and the OpenSTA script of its bench |
| `layout/` | the array's Magic script, its placement and its picture script |
| `benches/` | ngspice benches and command benches run by `signoff`, with their post-processing scripts, the crossing runs and the datasheet plots |
| `model/` | the behavioural model (`converter.py`), its block simulations (`blocks.py`), the linearity computation and code-record measurements |
| `signoff/` | the configuration, the locked limits (a copy, unchanged) and `pending` |
| `tests/` | pytest tests and, in `faults/`, the planted faults |
| `doc/` | datasheet, design notes, design review, crossings table, plots |

Python packages are listed in `requirements.txt` and installed by `.ci/run`.
