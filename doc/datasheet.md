# POT-RADIX datasheet

POT-RADIX is a 10-bit, 50 kS/s differential SAR ADC for the diagnostic-monitoring
channel of an optical-transceiver chip. It digitises laser bias, monitor-photodiode
power and received power. It is built in IHP SG13G2 with the 1.2 V sg13_lv devices
and works from 1.08 to 1.32 V and -40 to 85 C.

The charge-redistribution DAC has sub-binary weights (radix 1.85), so the
converter takes 12 decisions for 10 bits. A decision that errs within its step's
redundancy costs no code, and the logic re-weights the 12 decisions into a binary
code. The input is sampled on the top plates by bootstrapped NMOS switches. The
bottom plates are driven by inverters on the reference, and a dynamic
preamplifier with a StrongARM latch takes each decision. The SAR logic is
synthesised on sg13g2_stdcell.

## Performance

The figures come from sign-off runs of the project's benches at three corners:
tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, wcs passives) and ff_hot (1.32 V, 85 C,
bcs passives). The worst value over the corners is given with the corner that
set it. "Extracted core" means that every analog leaf (both DAC arrays, both
switches, the 42 bottom-plate drivers, the preamplifier and the latch) runs as
the C-only extraction of its drawn layout. "Extracted comparator" and
"extracted switch" name the leaves that a short bench holds. "Model" means the
Python behavioural model on block parameters that the same bench simulates at
that corner on the same extracted leaves. Sign-off's own table labels every
ngspice run "schematic". The linearity rows take 20 mismatch samples. They are
20 draws, each run at the three corners, because sign-off seeds a sample by its
number, so sample k holds the same unit errors at every corner.

Every figure in the tables below comes from one `.ci/run` in a clean clone of
commit cbd1356 (76 min 54 s on 8 cores), which ran the six configurations in
`signoff/` side by side. The linearity and spectrum plots come from the same
run.

| row | limit | worst | corner | source | status |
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

The comparator noise is an estimate from `.noise`, because ngspice has no
periodic noise analysis and its devices are silent in transient. The model draws
its comparator noise from the same estimate, made again by the `model` bench at
each corner.

The project's own rows hold the blocks to the budgets of the design.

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

## Figures of merit

The figures of merit use the model's SNDR at tt (61.15 dB, ENOB 9.87 bits)
with the power at tt, because the specification gives power at typical. The
logic's power comes from the flow at the typical Liberty, with an assumed
activity (see Logic).

| figure of merit | analog only | with the logic |
|---|---|---|
| Walden, P / (2^ENOB fs) | 8.5 fJ a step | 119 fJ a step |
| Schreier, SNDR + 10 log10(fs / 2P) | 169.1 dB | 157.7 dB |

The logic takes about 13 times the analog power. Most of it is the
clock of its 56 flip-flops, which run at 1 MHz in every clock of a conversion.

## Ports

| port | direction | description |
|---|---|---|
| vinp, vinn | in | differential input, 0.6 V common mode, 1.6 Vpp full scale |
| vref | in | 0.8 V reference, supplies the bottom-plate drivers only |
| clk | in | 1 MHz clock, 20 clocks a conversion |
| rst_n | in | reset, active low, released synchronously by a two-stage synchroniser |
| code[9:0] | out | offset-binary code, registered in clock 19 |
| done | out | high for clock 19 of each conversion |
| raw[11:0] | out | the 12 decisions, raw[11] first, for a later foreground calibration |
| vdda | supply | 1.2 V, every analog transistor |
| vddd | supply | 1.2 V, the logic and the kit inverters that drive the core |
| vss | supply | ground |

An input of x volts reads code floor((x / (vref / 1025) + 1025) / 2), held to
0..1023, on an ideal array. Beyond full scale the code holds at 0 or 1023.

## Timing

| clocks | what happens |
|---|---|
| 0 to 6 | track. The switch opens on the falling edge in clock 6 |
| 7 to 18 | decisions 1 to 12. The comparator fires on the rising edge, and the logic takes the decision and moves the DAC on the falling edge, so each step settles for about 500 ns |
| 19 | code and raw are registered on the rising edge, and done is high for this clock |

While rst_n is low the converter holds, with smp low, the bottom plates in the
sampled state, the comparator clock off and done low, and every output is forced
to that state at once. The first track starts at clock 0 after rst_n has been
high for a whole clock, so the bootstrap capacitors are full before the first
sample, and the first conversion after power-up is good (converts_dc). rst_n low
in mid-conversion abandons the conversion with no done.

## Transfer

The top-plate capacitance that no bottom plate switches attenuates every DAC step,
so the code reaches its ends early. It is 1.92 % of one side's switched
capacitance at ff_hot (`top_parasitic`, extracted core), which moves the ends of
the range in by 1.88 % of full scale, to about +-0.785 V differential. The
end-point gain error on transistors is 1.686 % at tt and ss_cold and 1.909 % at
ff_hot (`top_dc`). The transfer of the worst linearity sample is below.

![Transfer, DNL and INL of the worst sample](linearity_worst.png)

## Weights

A side holds 1025 cap_cmim units of 1.5 x 1.5 um with the weights
1 1 2 3 6 12 22 40 74 138 254 472 (w0 is the termination and never switches).
The total-capacitance penalty is printed by the `model` bench.

| phi | value |
|---|---|
| nominal, (alpha^k - 1) / ((2^n - 1)(alpha - 1)) with alpha 1.85, k 12, n 10 | 1.8471 |
| as rounded, C0 of one unit and each weight rounded | 1.8475 |
| as built, 1025 units over C0 (2^n - 1), C0 = 0.5419 unit | 1.8489 |

Each decision may err by up to 81, 45, 23, 13, 7, 3, 1, 1, 1, 0 and 0 units
(decisions 1 to 11, one unit is half an LSB) with no code lost, which the model's
test holds at decision 2 (no code lost at 44 units, codes lost at 46).

## Spectra

The model record at its worst corner and the 32-conversion transistor record at
tt are below.

![Spectrum of the model record at ff_hot](model_spectrum_ff_hot.png)

![Codes and spectrum of a sine on transistors at tt](top_sine_tt.png)

## Area

Every analog leaf of the core is drawn and signed off alone (DRC, LVS and
C-only extraction), and the figures below are the areas that `signoff run`
gives for each leaf's configuration in the clean-clone run of commit
cbd1356. The routes between the leaves are not drawn, so the sum is
the area of the drawn leaves, not of a placed core. Sizes are the bounding
boxes of the GDS that `make layout` writes.

| leaf | script | size | area | in the core | total |
|---|---|---|---|---|---|
| DAC array, one side | `layout/dac_array.tcl` | 97.2 x 152.5 um | 14,817 um2 | 2 | 29,634 um2 |
| sampling switch | `layout/bootswitch.tcl` | 64.5 x 42.1 um | 2,718 um2 | 2 | 5,436 um2 |
| bottom-plate driver | `layout/bpdrv.tcl` | 1.9 x 4.6 um | 8.7 um2 | 42 | 367 um2 |
| preamplifier | `layout/preamp.tcl` | 20.5 x 14.2 um | 290 um2 | 1 | 290 um2 |
| latch | `layout/latch.tcl` | 10.2 x 6.3 um | 64 um2 | 1 | 64 um2 |
| drawn leaves | | | | | 35,791 um2 (0.036 mm2) |

The drawn leaves take 0.036 mm2 of the design's 0.06 mm2 core budget. The two
arrays take 0.030 mm2, a little over the 0.025 mm2 that the budget gives them,
and the two switches most of the rest, because their bootstrap capacitors are
16 x 16 um each. The logic, placed and routed by the stock ORFS flow, holds
7,228 um2 of cells (613 cells with 56 flip-flops) at 41 % use of its core area
(`logic_flow` of the same run), so it is counted apart.

![Centroid map of the drawn array](dac_array_layout.png)

The pictures below are rendered from each leaf's GDS by `make pictures`, with
the matched devices outlined.

![Sampling switch as drawn](bootswitch_layout.png)

![Preamplifier as drawn, input pair in common centroid with dummies](preamp_layout.png)

![Latch as drawn, cross pairs in common centroid with dummies](latch_layout.png)

![Bottom-plate driver as drawn](bpdrv_layout.png)

## Logic

The flow times the routed logic with its extracted parasitics once with the slow
and once with the fast Liberty, each with 5 % early and late derates. `cmp` must
be valid 210 ns after the rising clock edge, and every other output must settle
within 50 ns of the edge that launched it. The flow buffers the `cmp` port with a
kit `sg13g2_buf_1`, and the routed logic puts 4.39 fF on `cmp`. The converter
benches hang that buffer and 4.7 fF of wire on `cmp`, and the comparator benches
load each latch output the same way. The power assumes 0.3 transitions a clock on
`cmp` and `rst_n` held high, with the other nets' activity propagated by OpenSTA.
OpenSTA adds the flip-flops' unconditional clock-pin power group on top of
their six state-dependent groups, so the 5.18 uW counts the clock pin of every
flip-flop about twice. Counted once, the logic takes about 3.4 uW, by the
design review's recount of the same flow run (Design review, R26).
The flow's own LVS target fails as installed and is not run.

## Unmet and open items

Every item below is listed in `signoff/pending` and printed by CI. The switch
figures come from the CI run of commit cbd1356 (extracted switch), the crossing
figures from the crossing runs that `doc/crossings.md` names.

| item | figure | reason |
|---|---|---|
| switch_droop | 0.233 LSB at ff_hot against 0.2 LSB | gate-overlap and junction leakage of the main device (design notes 7 to 9, 34 to 39) |
| switch_junctions | -0.203 V at ff_hot | junctions forward-biased while the plates move at track and hold edges (design notes 7 to 9) |
| switch_startup_junctions | -0.600 V at ss_cold | the bootstrap capacitor's well lags vdda during the supply ramp (design notes 7 to 9) |
| switch_long_track_junctions | -0.631 V at ff_hot | junctions forward-biased around 1 ms of track (design notes 8, 9) |
| crossings, switch | first sample 0.802 mV at ss_bcs_cold, droop 0.225 LSB at fast_hot_low, long track 91.2 mV at fast_hot_low, junctions at every crossing (`make crossings` runs, outside CI) | the kick's charge on the slowest logic edge and the boost's leakage (`doc/crossings.md`, design notes 42, 44) |
| second switch | not in the converter | five attempts on a pumped switch missed switch_energy and switch_stress, which the first switch meets (design notes 34 to 39) |
| planted fault driver_long_pmos | model SNDR with the fault 60.76 dB (worst, ff_hot), in the fault's rerun of the CI run of commit cbd1356 | the 1.3 um driver PMOS still settles within 400 ns on the kit's models, so the fault is not caught (design note 30) |
| leaf scripts | preamplifier and latch drawn from Python placers on a shared module | not one short script a leaf; both pass their own sign-off and simulate in the converter |
| CI time | 76 min 54 s | over the 40 minutes past which the time is to be traced; not studied |
| lean logic, calibration mode | not built | later work |

No DRC script of the project's own is written for the latch-up rule LU.b and the
wide-line spacing rules, which the specification asks for as well. The sign-off
DRC runs the kit's deck, which holds both rules, and the project never duplicates
a sign-off check. The drawn array passes that DRC.
