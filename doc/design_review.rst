Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers worked concrete cases against the
requirements and the plan, and ran nothing. A second review of the plan added cases 12 to 14. The
first whole circuit was reviewed from its netlists, benches and waveforms and by diagnostic runs in
scratch copies, and its findings are cases 15 to 28. The review of the drawn core numbered its
cases 29 to 40, which enter this table as their fixes land, case 41 came from the whole-circuit
gain at the ends of the trim range, case 42 from the documents' account of the drawn v2t, the
output load and power-down, case 43 from the production trim's code over supply and
temperature, case 44 from the documents' account of the drawn v2t with the 6 um fixed ramp
capacitors, and case 45 from the production trim on twelve mismatch seeds. Each row gives the
failing case, its severity, the fix taken into the design and the test or run that covers it in
this project.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In the second trim search the calibration input was crossed but the target was not, so
       the comparator saw about -360 mV at every code and the mean landed 7 to 9 codes off.
     - high
     - The target is sampled on capacitors in the comparator and crossed by ``cal_neg``. The FSM
       inverts the sense of ``cmp`` in search two.
     - ``trim`` bench (rows trim_clocks, trim_gain, 3 seeds); tests/trim_fsm_tb.sv with amplifier
       and comparator offsets of both signs
   * - 2
     - A comparator with two input pairs keeps the ratio of their gains in the trimmed gain. A
       5 mV common-mode difference is about 1.2% of gain.
     - high
     - The target is subtracted in the charge domain ahead of one StrongARM pair.
     - trim_gain (3 seeds)
   * - 3
     - A replica drawn as half a core with its own floating battery never stops, and a mirrored
       ramp against a supply-ratioed threshold moves alpha to 1.26 at -20 C and 0.78 at 85 C.
     - high
     - The replica is a scaled copy of the whole core amplifying a step from the sampled supply.
       Stop comes at a fixed multiple of that step, so U_T, the slope factor and the bias
       current cancel.
     - gain_trimmed (9 supply and temperature points a corner); function_corners
   * - 4
     - An inverter threshold detector trimmed at 1.8 V and 25 C drifts by 2.5% to 4.6% of gain
       at ss, 1.7 V, -20 C.
     - high
     - The detector's first stage is current-starved from ``ibias`` and auto-zeroed in reset.
       Its threshold comes from a sampled-supply capacitor pair.
     - ``v2t`` block bench (trip drift over -20 to 85 C); supply_step_stop on the whole circuit;
       gain_trimmed
   * - 5
     - A supply edge between the release of the PMOS bias plates and the release of the
       batteries changes V_SG by up to 40 mV, about 2 mV of input-referred error.
     - high
     - Every reset switch opens on the falling edge of ``rst``. Only the input gates open later.
     - ripple_error, with cycles whose supply edge falls on the reset release
   * - 6
     - A fixed stop-path delay of 0.3 ns against 8 ns is 1.9% of gain and does not scale with
       temperature as t_opt does.
     - medium
     - The core's amplify switches closed through a copy of the detector and latch path. The
       second design replaces the copy by two identical detector pairs (finding 18), so the
       core amplifies from the start pair's edge to the stop pair's edge.
     - gain_trimmed at -20 C and 85 C; v2t_delay_difference
   * - 7
     - A binary search ends on the code below the crossing, an error of one code, not half.
     - medium
     - Bench searches end on the nearer of the two neighbouring codes. The gain budget was summed
       again to 3.6%.
     - gain_trimmed; tests/measure.test (searches on known gain curves)
   * - 8
     - At -20 C the THD window narrows to alpha between 0.88 and 1.17.
     - medium
     - Linearity is budgeted at -20 C, with alpha within 8% of 1.0 after trim at every corner.
     - thd at the slow corner
   * - 9
     - The replica to core current ratio moves by 1.5% of gain over temperature at 3 sigma of a
       2 mV threshold difference, which a gain row without mismatch cannot see.
     - medium
     - The first cut's replica devices were twice the core's. The second design runs the replica
       at 0.7 of the core's current (finding 27), with devices 0.7 of the core's, and the
       threshold difference had about 2.5 mV sigma against the 1 mV planned.
     - not built yet: a make target for gain over temperature with 20 seeds at typical (listed in
       signoff/pending)
   * - 10
     - 27 trimmed gain runs and a long ripple record approach the CPU-time budget.
     - medium
     - The ripple bench compares 64 rippled samples with 4 quiet ones. The time per cycle is
       measured and recorded.
     - doc/design_notes.rst (time per cycle and CI duration)
   * - 11
     - Timing edges at 24.2 and 24.5 ns came before the falling clock edge that starts them.
     - low
     - Every edge is derived after the clock edge that starts it.
     - ``function`` bench (phases read from the waveforms)
   * - 12
     - The gain bench trims to the nearest code, while the production trim ends both searches on
       the floor, so a macro trimmed by its own FSM can be a full code off (4.1% to 4.6% against
       the 4% requirement).
     - high
     - A half-code capacitor ``ch`` is used in the searches (six decisions each, 36 clocks), and
       the FSM corrects both results for flooring before rounding to the nearest code. Without
       offsets this rule gives the nearest code, as the bench's search does.
     - trim_gain (3 seeds); tests/trim_fsm_tb.sv (sweep of crossings and offsets)
   * - 13
     - The output reset began 0.3 ns after the rising edge on which the next stage takes the
       output, and the plan did not say when the next stage reconnects its capacitors.
     - high
     - The output reset starts 2 ns after the rising edge. The next stage must open its sampling
       switch within 1 ns of the edge and reconnect while the output reset is on. The benches
       model that switch and read the output just before it opens.
     - every whole-circuit bench (bench/harness.spice)
   * - 14
     - The 64 rippled samples can miss supply edges that end just before stop, where they couple
       into the detector's decision.
     - medium
     - The ripple bench adds cycles with rising and falling edges ending 0, 0.5 and 1 ns before
       stop, and both polarities on the reset release, all in the reported peak.
     - ripple_error
   * - 15
     - Regular-threshold amplify switches at mid-supply have a near dead zone at 1.7 V and -20 C
       (12.8 kohm at 0.85 V, 31.7 kohm at 0.95 V), and the held gain at 70 mV was 7.5% above
       that at 35 mV.
     - high
     - The amplify switches of core and replica are lvt transmission gates (nfet_01v8_lvt with
       pfet_01v8_lvt of 0.35 um), with less than 30 mV from drain to output.
     - linearity (slow, fast); thd at slow
   * - 16
     - The floating input plates follow the supply: a +50 mV step 3 ns into the window moved
       them by 12.6 mV and the held output by 1.81 mV input-referred at slow.
     - high
     - Every node that floats during amplification must have 50 times more capacitance to quiet
       nodes than to vdd, or couple equally on both sides of a pair read only differentially.
     - supply_step_error, supply_step_stop (slow, fast); ripple_error
   * - 17
     - The replica's gates took 115.6 mV for its step, twice the core's full scale, and its ramp
       grew 7% to 9% faster for the full step than for a quarter one at slow.
     - high
     - The replica's step is small-signal (30 mV differential at 1.8 V), at 0.7 of the core's
       current with large batteries, so its ramp stays near linear.
     - v2t bench (slope ratio); gain_trimmed at -20 C
   * - 18
     - The stop detector read one ramp at 6.1 mV/ns and took 4 to 5 ns, while its block bench
       drove it at 20 mV/ns and passed. The whole circuit's stop moved by 271 ps for a 50 mV step.
     - high
     - Two identical differential detector pairs read the ramp difference. The v2t bench drives
       them from the real replica, and the stop shift is measured on the whole circuit.
     - v2t_delay, v2t_delay_difference; supply_step_stop
   * - 19
     - The four quiet ripple samples sat on a supply that was still moving.
     - medium
     - The supply stays flat until the fourth quiet sample is taken.
     - ripple_error
   * - 20
     - The noise estimate counted only the input plates' kT/C.
     - medium
     - Every sampled kT/C, the core's channel noise and the V2T's gain noise are estimated and
       printed.
     - noise (stretch)
   * - 21
     - The sampler left out its p-well junctions on a leak that the kit's model does not have,
       and the PMOS pairs' n-well junctions were missing.
     - medium
     - The junctions are carried in the schematic as the kit's parasitic diodes.
     - supply_step_error; ripple_error
   * - 22
     - Block benches drove phases from ideal sources and fed the comparator through an ideal
       switch.
     - medium
     - Block benches drive phases through kit inverters, feed inputs through the driving block's
       impedance and load each block with its next stage.
     - ``sampler``, ``strongarm`` and ``v2t`` benches
   * - 23
     - The held output remembered up to 2.3 mV of the previous sample at slow.
     - medium
     - Every floating node must be back within 0.05 mV of its reset value.
     - memory (slow, fast)
   * - 24
     - With the replica's time constant equal to t_opt, the slopes at the two thresholds differ
       by 3.9 times and the detector delays do not cancel.
     - high
     - The replica's time constant is lengthened, and the slope ratio is printed beside the
       delay difference.
     - v2t_delay_difference
   * - 25
     - On one light single-ended ramp the start crossing was set by start disturbances rather
       than by the step.
     - high
     - Differential detection, with thresholds injected equally and oppositely. The detectors
       are released about 1.5 ns after the amplify edge, once the replica's start transient has
       passed.
     - v2t bench; function at slow and fast
   * - 26
     - A supply edge between the thresholds coupled 14 to 40 fF into a 310 fF ramp and moved
       stop by 0.4 to 1.3 ns.
     - high
     - Differential detection and the coupling rule.
     - supply_step_stop
   * - 27
     - A small step on a parasitic-dominated load left the stop threshold near 120 mV a side,
       with no fixed ramp capacitor, and the replica's offset stays while its step follows the
       supply.
     - medium
     - A fixed ramp capacitor with the bank, and a 0.3% offset term in the gain budget.
     - gain_trimmed; make mismatch; noise terms
   * - 28
     - At ff, 85 C and code 31 stop came at 46.7 to 49 ns, leaving 1 to 3 ns of hold.
     - high
     - t_opt of about 8 ns at 25 C, and the latest stop before 45 ns.
     - stop_latest (slow, fast)
   * - 41
     - Codes 0 and 31 moved gain -13.6% and +8.8% at typical: the core ran at twice its optimum
       time, and fixed ramp capacitance equalled 34 codes.
     - high
     - Degeneration 1.65 times, pairs 0.7 times, 6 um fixed ramp capacitors.
     - trim_span_down, trim_span_up
   * - 42
     - Documents gave only the drawn v2t's late code-31 stop, not its whole-circuit failures, the
       gains' output load, or the recovery after pd.
     - medium
     - Pin table, layout_v2t and design notes state them.
     - README, signoff/pending
   * - 43
     - The comparator judged the output 2 ns after stop, while the core's drains still moved it
       2%, so the production trim stored code 14 (typical).
     - high
     - Strobe at the next rising clock; plate reset before rst.
     - gain_trimmed; strongarm
   * - 44
     - Documents gave the drawn v2t's whole-circuit failures of the 8.8 um ramp capacitors.
     - low
     - They state the 6 um failures: longer code-16 window, trim at bottom codes.
     - README, signoff/pending
   * - 45
     - Trim stored the code above the nearest on 9 of 12 seeds, one at 3.061: gain read 0.4%
       low, curve bends.
     - medium
     - FSM subtracts the bend term, keeps the code below the mean.
     - make trim_seeds; trim_gain
