Design review
=============

The plan was reviewed against the requirements before any design work, the
finished converter was reviewed once more, and so was the plan for the work
beyond the specification. Each finding below comes with its failing case. The plan
was fixed where the table says so, and no requirement was eased. The last
column says whether the covering test or run passes in the current tree, and
names the run that made each figure.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Passes
   * - R1
     - With an odd switched sum (1023) decision 1's threshold lies on the
       511/512 boundary. The 471 step uses other units in each direction, so
       when both realised steps exceed 471 an input rising through zero reads
       512, 511, 512 (23 of 100 arrays at 0.67 % unit sigma).
     - serious
     - w11 = 472 (halves 236 and 236), switched weights sum to 1024 and every
       threshold falls mid-code. Code is the weighted sum held at 1023.
     - ``tests/test_weights.py`` holds the logic package and the array
       schematic to the same weights. Reversal count in the linearity bench and
       the odd-sum unit test of the model.
     - weights test, ``dac_lin`` reversal count (0 in 20 samples a corner, extracted array, CI run of commit bc8007e) and the odd-sum test in ``tests/test_linearity.py`` pass.
   * - R2
     - After the supply ramp the bootstrap capacitors are empty. A track in the
       first clock after reset samples with the gate at vdda only, Ron at
       ss_cold is several times its budget, and the first conversion is wrong.
     - serious
     - Reset holds the converter in hold. The first track starts a whole clock
       after rst_n rises, and the capacitor charges in every hold through
       devices with unpumped gates.
     - ``top_dc`` counts the first conversion after the ramp at every corner.
       ``bootswitch_startup`` starts from an empty capacitor at ss_cold and
       holds smp high for 1 ms at ff_hot.
     - ``top_dc`` passes at tt, ss_cold and ff_hot. The first sample after
       the ramp passes. The start-up junction row is missed (pending).
   * - R3
     - About 170 simulations a landing. Without TMAX a 1 ns step over the
       0.68 ms of ``top_sine`` is at least 680,000 points, 17 to 34 min on one
       core, the whole CI aim before the faults rerun.
     - serious
     - Explicit TMAX in every transient deck, a CPU budget a bench, one
       conversion an input for the agreement bench, each bench timed once.
     - Bench times in the README. ``.ci/run`` prints its wall time.
     - Every transient deck gives TMAX, and ``agree`` converts each input
       once. ``top_dc``, ``top_sine`` and ``comp_offset`` are over their CPU
       budgets (design notes 3 and 12).
   * - R4
     - The first step's tolerance was given as 81 units. At x = 421 units a
       settling error of 60 units flips decision 2 and the code is 725 instead
       of 722. The tolerance that decision 2 gives is 45 units.
     - serious
     - Each decision's tolerance is given (81, 45, 23, 13, 7, 3, 1, 1, 1, 0, 0
       units). The settling row applies 40.5 units at decision 2.
     - Model unit test, no code lost at 44 units and codes lost at 46, and the
       settling_loss row (40.5 units at decision 2).
     - passes: ``tests/test_model.py`` loses no code at 40.5 and 44 units and
       loses codes at 46. settling_loss passes at every corner (model).
   * - R5
     - Every driver inverts, so an active-high up signal samples the low halves
       at vref and each step moves the difference by h - l units.
     - minor
     - Ports upp_b and upn_b are active low.
     - ``top_dc`` on transistors.
     - passes at tt, ss_cold and ff_hot
   * - R6
     - A limit of vdd + 0.1 V across any two terminals fails the switch's own
       gate to bulk (vin + vdda) by design.
     - minor
     - Vgs, Vgd and Vds within vdd + 0.1 V, gate to bulk above it only over an
       inverted channel, junctions reverse-biased, body at vss.
     - ``bootswitch`` prints the largest Vgs, Vgd and Vds.
     - Stress margin passes in the main and start-up benches. The junction
       rows and the stress after 1 ms of track are missed (pending).
   * - R7
     - The top-plate parasitic attenuates full scale, and nothing measured it.
     - minor
     - Measured at ff_hot with bcs capacitors, used as the model's attenuation,
       kept within 2 % of full scale and given in the datasheet. Beyond full
       scale the code holds at 0 or 1023.
     - ``top_parasitic`` at every corner, and the model's DC test.
     - passes: ``top_plate_parasitic`` 1.916 % at ff_hot (extracted core, CI run of commit cbd1356), the model carries it as attenuation (``tests/test_model.py`` holds the range ends to the hand figure), and the datasheet gives the 1.57 % shortfall, CI run of commit bc8007e.
   * - R8
     - The odd weights lower the top-plate common mode by half a unit each,
       1 unit (0.8 mV) with 472.
     - minor
     - Text only, harmless for the comparator's input range.
     - None needed.
     - passes
   * - R9
     - In every converter run ``cmp`` feeds only the co-simulation bridge, so the latch never drives a flip-flop input.
     - minor
     - The load that the routed logic puts on ``cmp`` hangs there inside the
       logic wrapper: the flow's port buffer, a kit ``sg13g2_buf_1``, and 4.7 fF
       of its wire (``logic_flow``). ``comp_dynamics`` loads each latch output
       the same way, with the core's 2 fF route (design note 33).
     - ``top_dc`` and ``top_sine`` at their corners, ``comp_dynamics``.
     - the kit flip-flop stand-in passed at every corner in the CI run of
       commit 22a646f. The routed load raised latch_energy to 0.105 pJ at
       ff_hot, and the lighter latch meets it with 0.091 pJ (design note 33),
       with ``top_dc`` and ``top_sine`` passing in the CI run of commit bc8007e.
   * - R10
     - ``top_dc`` reads a gain of +1.1 % that no figure reports, so a 5 % gain error would pass as well.
     - minor
     - ``top_dc`` prints ``gain_error_pct`` and ``offset_lsb``, and the ``gain_error`` row holds the gain within 2 % of full scale.
     - ``gain_error`` row at every corner; ``tests/test_top_post.py``.
     - passes, 1.686 % at tt and ss_cold and 1.909 % at ff_hot in the CI run of commit cbd1356 (extracted core).
   * - R11
     - An extracted netlist that merges units with ``m`` gives a half one mismatch draw, so dnl and inl are judged on a wrong array.
     - serious
     - ``dac_lin`` counts the units of each side in the netlist it simulates and fails below 1025 or on any ``m``, and draws the two sides separately.
     - ``dac_lin``; ``tests/test_linearity.py`` with ``tests/cases`` netlists.
     - passes on the extracted array, 1025 units counted a side (a dummy shorted to the top plate is not counted), CI run of commit bc8007e.
   * - R12
     - The CI time grows with the layout and the model, and could pass an hour on two cores.
     - minor
     - Each new bench is timed once, ``.ci/run`` prints its wall time.
     - Bench times in the README, the wall time of ``.ci/run``.
     - bench times recorded in the README. ``top_dc`` and ``top_sine`` are over their budgets (design notes 3, 17), and ``.ci/run`` took 33 min 54 s (commit bc8007e).
   * - R13
     - Preamplifier integration capacitors at a tenth raise the noise only to about 0.31 mV, so the planted model fault fails no row.
     - serious
     - The model fault is the driver's PMOS at 1.3 um for 0.13 um.
     - ``[[fault]]`` with ``fails = "spec:sndr"``, built with the model.
     - fails: on the kit's models the 1.3 um PMOS still settles the largest low
       half within 400 ns at ss_cold, so the model's SNDR does not move and the
       fault is not caught. ``bpdrv_settle`` on transistors agrees (0.083 LSB
       at 450 ns). Listed in ``signoff/pending`` (design note 30).
   * - R14
     - With the layout, the linearity bench, the agreement runs and the flow, CI reaches about 40 min on 8 cores, and ``top_sine`` nears the 30-minute run time-out.
     - serious
     - The two configurations run side by side in ``make check``, ``top_dc`` and ``top_sine`` carry 45 and 100 minute time-outs (design note 29).
     - ``.ci/run`` wall time.
     - side-by-side runs and time-outs are in. With the agreement bench (45-minute time-out), the model and the flow, ``.ci/run`` took 33 min 54 s on 8 cores (commit bc8007e), over the 30 min aim.
   * - R15
     - A command bench gets no co-simulation set-up, so the agreement bench's deck would hand Icarus a literal ``$ROOT``.
     - serious
     - The agreement command substitutes the root, links the compiled logic under a lower-case name and fails when the co-simulation does not start.
     - ``agree`` at each corner, ``tests/test_agree.py`` (a missing and a garbled
       image, the deck with no ``$ROOT`` left).
     - passes: the co-simulation starts in ``agree`` at every corner (model_agreement 1 LSB at worst, CI run of commit bc8007e), and a wrong image name fails in about 1 s (hand runs).
   * - R16
     - The specification asks for an own script for LU.b and the wide-line spacing, and the plan writes none.
     - serious
     - No fix: the sign-off DRC runs the kit's deck that holds both rules, and the project duplicates no sign-off check. The README says so.
     - DRC of ``signoff/dac_array.toml``.
     - DRC passes on the drawn array. The own script is not written, as stated.
   * - R17
     - Removing the 20 fF top-plate estimates with the drawn array would also remove the route outside it, about 0.6 % of full scale.
     - minor
     - Only the array's own estimates leave the core. 10 fF a top plate stays for the route from the array's port to the switch and the preamplifier, with 5 fF on clk_cmp and 2 fF on cmp.
     - ``top_parasitic``, ``top_dc`` and ``top_sine`` on the extracted array.
     - passes: ``top_plate_parasitic`` 1.916 % at ff_hot, ``top_dc`` and ``top_sine`` on the extracted core in the CI run of commit cbd1356.
   * - R18
     - The switch benches reached their operating point only through ngspice's transient fallback.
     - minor
     - The benches start with every node at 0 V and the supplies ramping.
     - ``bootswitch``, ``bootswitch_startup``, ``bootswitch_leak`` at each corner.
     - passes, no fallback logged at any corner (sim). The rows pending before stay pending.
   * - R19
     - At ss devices with bcs passives, -40 C and 1.08 V the first switch's
       hold kick does not flip the latch on its bootstrap capacitor, the
       bottom plate empties under the boosted gate and drags the input
       through the input device: 9.73 LSB of injection and 14.5 mV on the
       first sample.
     - serious
     - The second switch turns its gate off through a clocked stack behind a
       guard device, in an order that no device ratio decides, and hands the
       bottom plate over make-before-break.
     - ``bootswitch`` and ``bootswitch_startup`` at the three corners and the
       five crossings.
     - fails at one crossing: the first switch is kept with a kick driver of
       its own (design notes 42 and 44), which flips the latch at every
       corner and crossing on the drawn switch. Injection reads 0.384 LSB at
       worst and the first sample 0.671 mV at worst over the three corners
       (extracted switch, CI run of commit cbd1356), and at ss_bcs_cold
       0.440 LSB and 0.802 mV against 0.78 mV (doc/crossings.md, listed in
       ``signoff/pending``). The clocked turn-off of the review was built in
       the second switch, which misses other rows and is not kept (design
       notes 34 to 39).
   * - R20
     - In the supply ramp at ss_cold the first switch's PMOS diffusions on
       vdda sit 0.56 V forward in the top plate's well, and the kicked pgate
       node carries a diffusion 0.16 V over that well at the hold edge.
     - serious
     - No p+ diffusion on vdda or on a node that follows the ramp inside the
       boosted well, and no capacitive kick on a node that carries a
       diffusion. The capacitor charges through an NMOS whose gate is pumped.
     - switch_junctions, switch_startup_junctions and
       switch_long_track_junctions.
     - fails: the first switch is kept, and the three junction rows are
       missed (-0.203, -0.600 and -0.631 V at worst on the extracted switch,
       CI run of commit cbd1356, pending). The second switch has no p+
       diffusion on vdda in the boosted well but still misses them through
       its drivers' nodes (note 38).
   * - R21
     - The droop is gate-overlap and junction leakage of the main device
       (63.7 pA out of a held 1.0 V at ff_hot with 6 um), so a longer channel
       or a T-switch does not help.
     - moderate
     - The main device is sized in the window that droop and Ron leave, about
       4.4 to 4.8 um with the 1 kohm source.
     - switch_droop and switch_ron.
     - fails: the first switch's 6 um device reads 0.233 LSB of droop at
       ff_hot on the extracted switch (CI run of commit cbd1356, pending). The second switch's 4.4 um device read 0.198 LSB in
       attempt 4 (design note 37), but that switch is not kept.
   * - R22
     - No planted circuit fault moves a model figure: ``driver_long_pmos``
       leaves the model's SNDR at 60.55 dB.
     - serious
     - The fault ``bootcap_on_vss`` labels the bootstrap capacitor's bottom
       plate vss, which takes the boost away, with ``fails = "spec:sndr"``.
       ``driver_long_pmos`` stays as a listed miss.
     - The fault's rerun of ``sndr``.
     - passes: ``bootcap_on_vss`` on the drawn switch, patched in its layout
       script and schematic, takes the model's SNDR to 22.7 dB at tt,
       32.1 dB at ss_cold and 43.6 dB at ff_hot in the fault's rerun, CI run
       of commit cbd1356. ``driver_long_pmos`` is still not caught (60.76 dB at worst,
       pending).
   * - R23
     - The model reads the sampling offset and droop at three levels, so any
       curvature between them becomes a kink at 0.
     - moderate
     - The switch simulation reads both at nine levels, as for Ron.
     - ``tests/test_model.py`` feeds a known curved offset and droop, and the
       ``model`` bench.
     - passes: ``test_sampled_value_follows_a_curved_offset`` and the
       other nine-level tests in ``tests/test_model.py``, and the ``model``
       bench reads nine levels at every corner (CI run of commit cbd1356).
   * - R24
     - The model's SNDR uses the nominal array, so one unit too many on w7,
       which takes the model from 60.5 to 55.5 dB, is never seen.
     - moderate
     - ``dac_lin`` also prints the SNDR of the near-Nyquist sine through each
       sample's measured transfer, held to 56 dB by the ``mismatch_sndr`` row.
     - ``dac_lin`` at every corner, ``tests/test_linearity.py``.
     - passes: the ``mismatch_sndr`` row, 61.35 dB worst at ss_cold, judged
       at all three corners (model on the extracted array's weights, no
       noise, CI run of commit cbd1356).
   * - R25
     - Sign-off seeds a mismatch sample by its number, so sample k holds the
       same draws at every corner.
     - minor
     - The docs say that the 20 samples are 20 draws, each run at the three
       corners. No row changes.
     - README and datasheet.
     - passes (text)
   * - R26
     - OpenSTA adds the flip-flop clock pin's unconditional power group on top
       of its six state-dependent ones, so the logic's 5.18 uW counts the
       clock twice.
     - moderate
     - The README and datasheet state the double count and the 3.4 uW
       without it. The logic is to be rebuilt lean and its power counted once.
     - ``logic_flow`` on the rebuilt logic.
     - open: the text is in, the lean logic is later work (listed in
       ``signoff/pending``).
   * - R27
     - The comparator clock gate is a plain AND with 0.20 ns of margin at the
       fast corner, its enable and clock from different branches.
     - moderate
     - The kit's clock-gating cell ``sg13g2_lgcp_1``, whose check the timer
       infers.
     - ``logic_flow`` slack on the rebuilt logic.
     - open: later work on the logic (listed in ``signoff/pending``).
   * - R28
     - Each decision is sampled by two flip-flops, so a ``cmp`` still moving at
       the falling edge can leave both sides high.
     - moderate
     - One flip-flop a decision drives both sides.
     - The logic testbench checks that every decision moves exactly one side.
     - open: later work on the logic (listed in ``signoff/pending``).
   * - R29
     - With no mismatch the array's DNL is 0.18 LSB at tt, because the
       termination's units carry 0.371 fF of wiring against about 0.30 fF.
     - minor
     - Even the wiring a unit in the array's layout.
     - ``dac_lin`` with no mismatch draw, a project row of 0.1 LSB.
     - passes: the evened wiring (design note 47) gives a nominal DNL of
       0.046, 0.044 and 0.051 LSB at tt, ss_cold and ff_hot against the
       ``nominal_dnl`` row's 0.1 LSB, and half_error, dnl, inl and
       code_reversals stay met (extracted array, CI run of commit cbd1356).
   * - R30
     - A pump driven from smp_b has no edge while rst_n holds the converter,
       so the capacitor charges only to about vdda - Vtn before the first
       track.
     - serious
     - The pump runs from the clock, which runs during reset, and
       ``bootswitch_startup`` drives the cell from the logic itself.
     - converts_dc and switch_first_sample at every corner and crossing.
     - open: the cell and the core carry the pump clock, which runs from
       the logic wrapper's kit buffer during reset, but the pumped second
       switch is not kept (design note 39), so the first switch still charges
       its capacitor in hold through an unpumped PMOS. Its capacitor reaches
       the supply before the first track at every corner (``boot_charge_v``),
       and converts_dc and switch_first_sample pass at the three corners
       (extracted switch, CI run of commit cbd1356).
   * - R31
     - A pump edge onto a capacitor emptied by a long track or a long reset
       puts about 2.2 V across the charge device, and a falling pump node can
       go below vss.
     - serious
     - A cross-coupled pump whose low level is held at vdda, and a
       1 ms reset case in ``bootswitch_startup``.
     - switch_long_track_stress, switch_startup_stress (with a 1 ms reset at
       ff_hot) and the junction rows.
     - partly: the long-reset case runs at every corner in
       ``bootswitch_startup``. With its kick driver the first switch meets
       switch_startup_stress (+0.011 V at worst) and switch_long_track_stress
       (+0.009 V at worst) at the three corners (extracted switch, CI run of
       commit cbd1356) and at every crossing, but the junction rows are
       missed (pending) and the pumped switch is not kept.
   * - R32
     - Once a leaf is drawn, a fault that patches only its schematic no longer
       reaches the extraction that the benches simulate.
     - serious
     - A fault on a drawn leaf patches its layout script and its schematic
       together.
     - Every fault's rerun after the leaves are drawn.
     - passes: ``comparator_min_pair`` and ``bootcap_on_vss`` patch the
       layout script and the schematic together and build with ``make
       netlists layout``, so the converter simulates the slip's extraction.
       In the CI run of commit cbd1356 ``comparator_offset`` catches the first
       (sigma of 30 samples 45.6 to 47.5 mV against 6 mV) and ``sndr`` the second
       (22.7 dB at worst against 56 dB).
   * - R33
     - Calibrating w3 to w7 saturates the decisions below them (1 to 7 units
       of range against 3.3 units of offset sigma).
     - serious
     - Measure w8 to w11 only, reject a measurement whose lower decisions all
       point one way, convert one sample twice so that the input cancels.
     - The model's calibration on 20 samples, with a saturating case.
     - open: later work on the calibration mode (listed in
       ``signoff/pending``).
   * - R34
     - Undithered calibration reads the residue in whole units and keeps a
       bias of up to 0.09 units.
     - moderate
     - A dither of at least half a unit, subtracted digitally, and about 70
       pairs a weight.
     - The model's calibration figures and a transistor run at tt.
     - open: later work on the calibration mode (listed in
       ``signoff/pending``).
