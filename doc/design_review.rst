Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers worked concrete cases against
the requirements and the plan, and ran nothing. A second review of the plan added cases
12 to 14. Each row gives the failing case, its severity, the fix taken into the design and the
test or run that covers it in this project.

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
     - ``v2t`` block bench (trip drift over -20 to 85 C, stop shift for a 50 mV supply step);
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
     - The core's amplify switches close through a copy of the detector and latch path, so only
       the mismatch of the two paths counts.
     - gain_trimmed at -20 C and 85 C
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
     - The replica's devices are twice the core's. The first cut gives 1.1 mV (NMOS) and 1.3 mV
       (PMOS) sigma of threshold difference from the kit's slopes, against the 1 mV planned.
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
