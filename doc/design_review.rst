Design review
=============

The plan was reviewed against the requirements before any design work, and
each finding below comes with a failing case worked through the plan. The plan
was fixed where the table says so, and no requirement was eased. The last
column says whether the covering test or run passes in the current tree, and
names what is not built yet.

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
     - weights test passes. Linearity bench and model test not built yet.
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
     - Every transient deck gives TMAX. ``top_dc``, ``top_sine`` and
       ``comp_offset`` are over their CPU budgets (design notes 3 and 12).
   * - R4
     - The first step's tolerance was given as 81 units. At x = 421 units a
       settling error of 60 units flips decision 2 and the code is 725 instead
       of 722. The tolerance that decision 2 gives is 45 units.
     - serious
     - Each decision's tolerance is given (81, 45, 23, 13, 7, 3, 1, 1, 1, 0, 0
       units). The settling row applies 40.5 units at decision 2.
     - Model unit test, no code lost at 44 units and codes lost at 46.
     - not built yet (model)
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
     - Parasitic bench and the model's DC test.
     - not built yet (model, parasitic bench)
   * - R8
     - The odd weights lower the top-plate common mode by half a unit each,
       1 unit (0.8 mV) with 472.
     - minor
     - Text only, harmless for the comparator's input range.
     - None needed.
     - passes
