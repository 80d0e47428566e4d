Design review
=============

The plan was reviewed before design work by reading the specification and the plan and working concrete cases through them. Every finding below came with a failing case and was fixed in the plan. No limit was eased. The last column names the test or run that covers each finding. A finding marked pending has no test or run yet, and its key in the pending list of the sign-off configuration says why.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The R-2R ladder draws 0 to 153 uA from its references, changing by 40 uA across a carry. Behind 10 ohm the smallest step is -0.49 LSB.
     - high
     - VH and VL come from followers of at most 2 ohm, fed from a two-section RC filter of vdd. Leg on-resistance at most 0.2% of 2R or compensated.
     - Built in the first-cut DAC. The row ``dco.dac_min_step_lsb`` is pending until the ``dco`` bench exists.
   * - R2
     - A div-first gate closes on the ref edge, inside the logic's capture window, so phases, counter and sign change while they are read.
     - high
     - ``strobe`` latches phases, counter and sign together, and the logic registers the word on the falling edge of its clock.
     - Logic testbench case with a gate still open at the falling edge. The ``loop`` bench runs the real word path on transistors.
   * - R3
     - A per-gate error of fixed sign grows 64 times over the running sum. Hold droop and gate-path skew were each worth several raw steps.
     - high
     - Hold loss plus start and stop asymmetry at most 0.005 raw step a gate. Identical ref and div paths, exchanged by ``swap`` on alternate gates.
     - ``swap`` is built into the first-cut gate. The row ``tdc.sum_error_steps`` is pending until the ``tdc`` bench exists.
   * - R4
     - Benches and faults came to 90 to 300 minutes of CI against a 30-minute aim.
     - high
     - A CPU budget for every bench, ``minutes`` set on each, longer sweeps as make targets.
     - The CI time of each landing, stated with it.
   * - R5
     - At ff_cold, 3.0 GHz lies only near the end codes of band 0, so comparing mid-codes raises error 2 at a legal corner.
     - high
     - End bands are measured again at their end code less 64. A rail-triggered search that picks the same end band stops with error 2.
     - Pending: the band search is a stub in this version.
   * - R6
     - At 3.0 GHz the ripple budget reaches 4.2 to 4.5 ps, because K/f is largest there and the single reference pole passes ripple to ``vset``.
     - high
     - K/f at most 3 per volt at the locked rail, two filter sections on the DAC references, budget worked at 3.0 GHz.
     - Two filter sections are built into the first-cut DAC. The row ``dco.pj_pp_ps`` is pending until the ``dco`` bench exists.
   * - R7
     - ``run`` always searched and trimmed for about 1.2 us before closing, so the loop could not lock within a 250 ns transistor run.
     - medium
     - CTRL bit 3 (track) with ``run`` loads band, integrator and gain multiplier (GAINMUL) and starts acquisition.
     - The ``loop`` bench starts in track mode through the real write port. Logic testbench track case.
   * - R8
     - Through the real loop transfer the jitter at ss_hot came to 5.03 ps.
     - medium
     - Rail noise at most 7 nV/rtHz in all, delta-sigma modulation of the DAC code, budget at the low end of the gain window.
     - The delta-sigma modulator is built in the loop filter. The row ``model.jitter_ps`` is pending until the model exists.
   * - R9
     - The raw step, DAC step and K/f together spread the loop gain 4 to 5 times, against a trim window of 0.5 to 2.
     - medium
     - The multiplier spans 0.25 to 4 times its design value.
     - GAINMUL spans 16 to 255 (0.25 to 3.98). Pending: gain trim is a stub in this version.
   * - R10
     - An inverter-driven leg sits at VL when its bit is 1, so ``vset`` falls as the code rises and the loop has positive feedback.
     - medium
     - Each leg is driven from the complement of its bit. The sign chain is stated once and G is checked with its sign.
     - The ``dac`` bench, rows ``dac_polarity`` and ``dac_major_carry`` of the project's configuration. ``loop.correction_sign`` from waveform edges. Logic testbench sign case.
   * - R11
     - A 200 ps model-agreement step is only 5 raw steps at ss_hot, and a step toward div early starts in the dead zone at tt.
     - medium
     - The preset step is 12 raw steps toward div late at every corner, with edge times taken from waveforms.
     - The ``loop`` bench starts 12 raw steps late. The row ``loop.step_error_pct`` is pending until the model exists.
   * - R12
     - Bandwidth and peaking hold only between 0.74 and 1.20 of the target gain, which a 55 degree margin rule does not guard.
     - medium
     - Word captured on the falling edge, crossover near 4.3 MHz, trim step sized for 10% error.
     - Pending until the model exists.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ``tdc_swap`` changes about 100 ps after the ref edge that opened the gate. Exchanging the inputs then hands a high ref to the flop waiting for div, and the gate closes at once.
     - high
     - The gate passes ``swap`` through a latch that is transparent only while ref and div are low and both flops are reset.
     - The ``gate`` bench, row ``gate_swap`` of the project's configuration: six 200 ps gates with ``swap`` toggling 100 ps after each ref edge.
   * - S2
     - A divider that restarts from zero delays the first div edge by a whole period, so at 20% fast every gate after a restart is ref first and beyond 1.5 ns, and the band search reads fast as slow.
     - high
     - The divider is preset on restart so that div rises on one of the first output edges after the release.
     - Built into the first-cut divider. The transistor deck of restart, divider and gate with a fast and a slow oscillator is pending.
   * - S3
     - In an end band far from the target, open-loop gain trim drifts by 5 to 11 ns over its 16 cycles and the slope is meaningless.
     - medium
     - In an end band, search the code until the drift over the whole trim stays below 1.5 ns, then trim and acquire there.
     - Pending: band search and gain trim are stubs in this version.
   * - S4
     - The DAC reference filter needs about 8 us to settle after power-up, and the sequencer does not wait for it.
     - medium
     - Still open. The minimum reset time after supply is valid must be stated and the model's cold start must include the reference settling, or the filter resistors must be bypassed during reset.
     - Pending.
   * - S5
     - A gate that never closes leaves the word unchanged, which reads as an error of minus the set point, so the code falls and ``lock`` stays high.
     - medium
     - ``en`` is sampled with the word on the falling edge (``tdc_open``). A gate still open gives a saturated late-div error of +64 raw steps.
     - Logic testbench case with the gate still open. Loss of lock on a stopped clock is pending until lock detection is built.
