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

STATUS_TABLE

## Commands

You need the sign-off command `signoff`, ngspice with its XSPICE and Icarus
co-simulation libraries, xschem, Icarus Verilog and the IHP SG13G2 PDK under
`$PDK_ROOT`. Only a `signoff run` that ends in SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN has failed only on the rows listed in
`signoff/pending`.

| command | what it does |
|---|---|
| `make check` | netlists the cells, compiles the logic, runs the logic check and pytest, then `signoff run` on each configuration in `signoff/` (the test command of CI) |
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

## Repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells. `dac_array.sch` is typed out by `gen_dac_array.py` from the weights in `rtl/sar_pkg.sv` |
| `spice/` | `pot_radix_core.spice`, both sides with 42 drivers, the comparator and the estimated wire loads, and the co-simulation wrapper of the logic |
| `rtl/`, `tb/cosim/` | SAR logic and its weight package, the d_cosim wrapper and an Icarus check |
| `benches/` | ngspice benches run by `signoff`, with their post-processing scripts |
| `model/` | code-record measurements (SNDR, conversion checks) |
| `signoff/` | the configuration, the locked limits (a copy, unchanged) and `pending` |
| `tests/` | pytest tests, own test inputs in `cases/`, planted faults in `faults/` |
| `doc/` | design notes, design review, plots |

Python packages are listed in `requirements.txt` and installed by `.ci/run`.
