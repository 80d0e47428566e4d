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
     - ``dco.dac_min_step_lsb`` from a sweep of every code over three mismatch seeds at every corner, with the largest code-to-code change of reference current printed beside it. ``dac_zout`` rows hold each reference under 2 ohm up to 250 MHz.
   * - R2
     - A div-first gate closes on the ref edge, inside the logic's capture window, so phases, counter and sign change while they are read.
     - high
     - ``strobe`` latches phases, counter and sign together, and the logic registers the word on the falling edge of its clock.
     - Logic testbench case with a gate still open at the falling edge. The ``loop`` bench runs the real word path on transistors.
   * - R3
     - A per-gate error of fixed sign grows 64 times over the running sum. Hold droop and gate-path skew were each worth several raw steps.
     - high
     - Hold loss plus start and stop asymmetry at most 0.005 raw step a gate. Identical ref and div paths, exchanged by ``swap`` on alternate gates.
     - ``tdc.sum_error_steps`` over 64 gates of a slow ramp and three mismatch seeds at every corner, with the mean error a gate printed beside it. It misses (en start and stop skew) and is listed as pending.
   * - R4
     - Benches and faults came to 90 to 300 minutes of CI against a 30-minute aim.
     - high
     - A CPU budget for every bench, ``minutes`` set on each, longer sweeps as make targets.
     - The CI time of each landing, stated with it.
   * - R5
     - At ff_cold, 3.0 GHz lies only near the end codes of band 0, so comparing mid-codes raises error 2 at a legal corner.
     - high
     - End bands are measured again at their end code less 64. A rail-triggered search that picks the same end band stops with error 2.
     - The end bands are measured again at codes 256 and 767 (see L19). Logic bench cases around the model: a target outside every band (error 2), a target reachable only near an end code, drift to a rail (error 2 with ``lock`` low). ``model.lock_time_us`` at N = 12 at ff_cold.
   * - R6
     - At 3.0 GHz the ripple budget reaches 4.2 to 4.5 ps, because K/f is largest there and the single reference pole passes ripple to ``vset``.
     - high
     - K/f at most 3 per volt at the locked rail, two filter sections on the DAC references, budget worked at 3.0 GHz.
     - ``dco.pj_pp_ps`` at 3.0, 3.5 and 4.0 GHz at every corner, with K/f at the locked rail printed beside it, and the project's row on the rail's ripple (``regulator_ripple``).
   * - R7
     - ``run`` always searched and trimmed for about 1.2 us before closing, so the loop could not lock within a 250 ns transistor run.
     - medium
     - CTRL bit 3 (track) with ``run`` loads band, integrator and gain multiplier (GAINMUL) and starts acquisition.
     - The ``loop`` bench starts in track mode through the real write port. Logic testbench track case.
   * - R8
     - Through the real loop transfer the jitter at ss_hot came to 5.03 ps.
     - medium
     - Rail noise at most 7 nV/rtHz in all, delta-sigma modulation of the DAC code, budget at the low end of the gain window.
     - ``model.jitter_ps`` at every corner from the ``model`` bench, with the rail noise from ``.noise`` of the DAC and regulator and each source's share printed. The modulator carries dither (L12).
   * - R9
     - The raw step, DAC step and K/f together spread the loop gain 4 to 5 times, against a trim window of 0.5 to 2.
     - medium
     - The multiplier spans 0.25 to 4 times its design value.
     - GAINMUL spans 16 to 255 (0.25 to 3.98). Logic bench cases at the three corner fits, a gain out of range and a gain of the wrong sign (error 3). ``model.bandwidth_mhz`` after the model's own trim at every corner.
   * - R10
     - An inverter-driven leg sits at VL when its bit is 1, so ``vset`` falls as the code rises and the loop has positive feedback.
     - medium
     - Each leg is driven from the complement of its bit. The sign chain is stated once and G is checked with its sign.
     - The ``dac`` bench, rows ``dac_polarity`` and ``dac_major_carry`` of the project's configuration. ``loop.correction_sign`` from waveform edges. Logic testbench sign case.
   * - R11
     - A 200 ps model-agreement step is only 5 raw steps at ss_hot, and a step toward div early starts in the dead zone at tt.
     - medium
     - The preset step is 12 raw steps toward div late at every corner, with edge times taken from waveforms.
     - The ``loop`` bench starts 12 raw steps late and fails unless the measured start is within one step of that. ``loop.step_error_pct`` compares the model's response with the transistors' (the settling run at ss_hot and ff_cold) from the same start at every corner.
   * - R12
     - Bandwidth and peaking hold only between 0.74 and 1.20 of the target gain, which a 55 degree margin rule does not guard.
     - medium
     - Word captured on the falling edge, crossover near 4.3 MHz, trim step sized for 10% error.
     - ``model.bandwidth_mhz`` and ``model.peaking_db`` at every corner, each the worst over N at 0.85, 1 and 1.15 of the trimmed gain.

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
     - Built into the divider. The sequencer reads a restart gate that the first div edge closes early as an early reading, with Icarus and logic bench cases for a first div edge ahead of its reference edge. The transistor deck of restart, divider and gate with a fast and a slow oscillator is not built.
   * - S3
     - In an end band far from the target, open-loop gain trim drifts by 5 to 11 ns over its 16 cycles and the slope is meaningless.
     - medium
     - In an end band, search the code until the drift over the whole trim stays below 1.5 ns, then trim and acquire there.
     - The sequencer searches the code in every band, the end bands included, before the trim, so that the trim's drift stays within its window. Logic bench case with a target reachable only near an end code.
   * - S4
     - The DAC reference filter needs about 8 us to settle after power-up, and the sequencer does not wait for it.
     - medium
     - Reset must be held for at least 300 us after the supply is valid, which the datasheet states. The references then settle while the logic is held, and the sequencer waits 16 cycles after the release.
     - The project's row ``dac_power_up`` (vset within a quarter LSB after a 1 us supply ramp: 185 us at tt, 265 us at ss_hot, 119 us at ff_cold, against 300 us).
   * - S5
     - A gate that never closes leaves the word unchanged, which reads as an error of minus the set point, so the code falls and ``lock`` stays high.
     - medium
     - ``tdc_open`` is sampled with the word on the falling edge. A gate still open gives a saturated late-div error of +64 raw steps.
     - Logic testbench case with the gate still open, and the logic bench's stopped-clock case around the model (``lock`` falls within 6 cycles). Every open word gives the late limit, primed or not.

Review of the first closed loop
-------------------------------

The first loop on transistors locked at tt. Its netlists, benches, measurement code and logic were then reviewed in the same way, one reviewer each for the circuits, the benches and the logic, with short block decks and a synthesis where reading could not settle a case. A review of the resulting revisions found L19 to L23.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Stage 0 of the GRO counter, its clock held high after a toggle at ss, 0.665 V, 125 C, flips its count at 39.9 ns. In lock the top bit rests about 75 ns, and the ss_hot loop took a 110-step error at 163 ns.
     - high
     - Every counter stage is a static master-slave flop on the tap and its complement, and the stage-0 copy is latched while the ring is stopped. Strobe waits two stages more for a full carry.
     - The project's ``gro_hold`` rows: a 1 us hold of three counter states with tap0 low and the next three with tap0 high. No word changed at ss_hot, nor at 125 C and 0.735 V at any process. The deck finds no operating point at tt and ff_cold, which is listed. The ``gro_hold_loss`` rows read 0.0097 raw step at tt and 0.028 at ss_hot against 0.005 and are listed.
   * - L2
     - Each DAC reference carried 1 nF as the follower's dominant pole, 2.3 nF with the filters and regulator.
     - high
     - Followers compensated in their own loops with 100 pF and 1 ohm on each reference.
     - ``dac_zout`` rows (at most 2 ohm up to 250 MHz at every corner), ``dco.dac_min_step_lsb``, ``dco.pj_pp_ps``. Capacitance by block is in the datasheet.
   * - L3
     - Decode, difference, two multiplies and two add-and-clamp stages had to fit the 1.8 ns low phase, estimated at 4.25 ns at the slow corner.
     - high
     - GAIN times GAINMUL registered, sums side by side, decode ahead of the falling-edge register. The path still missed by 2.13 ns, so the code is loaded one cycle later (L20).
     - ``make timing-estimate``: +318 ps on the half cycle and +609 ps into the code register at the slow corner with a 5% derate. The ``flow`` bench on the routed logic (``flow.setup_slack_ns``): +234 ps at the slow library and +525 ps at the fast one with the 5% derate, the half cycle the worst path at the slow library (``signoff sim`` on commit 53adf57).
   * - L4
     - The loop bench refined its preset code and set GAINMUL from its own fitted slope, which is the trim the logic lacked.
     - medium
     - Presets from the model's cold start at the corner.
     - The ``loop`` bench fits the blocks at its corner, takes band, code and GAINMUL from ``rovic_model cold`` on that fit and prints the oscillator's frequency error on transistors at that preset (``preset_error_ppm``).
   * - L5
     - A start 2 steps late instead of 12 reads as lock in about 5 ns with no correction made.
     - medium
     - The bench fails unless the measured start is 12 raw steps within one.
     - ``loop`` bench start check, and a measurement test with a start of 2 steps.
   * - L6
     - The spur was read at a 5 ps step and at fref only, so a tone at fref/2 from ``swap`` went unseen.
     - medium
     - Spur as the larger of the tones at fref and fref/2 over at least 16 cycles in lock, with the numerical floor of an ideal edge sampled the same way printed beside it.
     - ``loop.ref_spur_dbc`` at every corner with its floor printed (at most -72 dBc at the 5 ps step, so more than 20 dB under the limit without a finer step), and a measurement test with a tone at fref/2.
   * - L7
     - Three whole transistor loops took 37 to 45 minutes side by side.
     - medium
     - The whole transistor loop at tt only. At ss_hot and ff_cold a behavioural settling run and a run with only the ring, buffer and divider stood in, side by side (Review of the calibrated loop, M6).
     - The minutes printed by the ``loop`` bench and the CI time. In the runs of commit 541894f, made beside other runs on the same 8 cores, the bench took 26.3 minutes at tt, 17.4 at ss_hot and 32.9 at ff_cold.
   * - L8
     - Leg switches of 6.4 ohm (ff_cold) to 15 ohm (ss_hot) against a ladder trimmed for 9.5 ohm gave -0.81 LSB at the passives crossing.
     - medium
     - An always-on switch of the leg's size in series with the termination and one of twice the width in every rung.
     - ``dco.dac_min_step_lsb`` at every corner over three seeds, swept by DC continuation, and over 16 seeds in Mismatch sweeps (0.14 LSB at worst, ss_hot). At the passives crossing (ss, 125 C, resistors and capacitors at 0.8) the DAC is still not monotonic, -0.65 LSB with mismatch and 0.03 LSB without (Corner crossings), which is listed (``crossing_dac_monotonic``).
   * - L9
     - At the ss_hot preset (code 925, 103 mV below vdd) the regulator crossed over at 31 MHz.
     - medium
     - Locked codes held within 256 to 767 by the bank (L19), and a regulator of at least 60 MHz at the top of the rail.
     - ``regulator_bandwidth`` and ``regulator_phase_margin`` at vset = vdd - 0.1 V at every corner. ``model.bandwidth_mhz``.
   * - L10
     - Decoder and lock detector were enabled only in acquisition.
     - medium
     - The decoder runs in search, trim and acquisition and is primed again at every divider restart.
     - Icarus decoder and sequencer testbenches, and the logic bench's cold starts at each N.
   * - L11
     - A gate closing tens of ps before the falling edge read as a zero-width gate (-8 steps).
     - medium
     - A gate counts as open until its strobe has latched the word (``tdc_open`` from the inverse of ``strobe``).
     - ``gate_close`` deck (gates closing 18 to 58 ps before the edge, word valid 132 to 212 ps after en falls) and the logic bench's straddling and closing cases.
   * - L12
     - A constant fraction of 3/32 gave a 7.8 MHz tone, and a zero fraction never toggled.
     - medium
     - Pseudo-random dither on the modulator.
     - Icarus dither testbench: the 96/1024 tone found undithered, and no line above 0.1 code with dither at six fractions. ``model.jitter_ps``.
   * - L13
     - vdd was an ideal source in the closed-loop bench.
     - medium
     - vdd through 1 nH and 0.5 ohm in the ``loop`` and ``dco`` benches.
     - ``loop.supply_pp_mv`` and ``dco.supply_pp_mv`` printed, the project's ``supply_pin_ripple`` row.
   * - L14
     - The decoder's misread guard let misreads of 16 steps or more through.
     - low
     - The guard is removed now that the counter is static.
     - ``tdc.misread_words``, 1 word at tt and ss_hot and none at ff_cold, listed with its cause (the stage-0 latch closes with the ring).
   * - L15
     - The 1 kohm bleed drew 0.47 mA of the 1.30 mW.
     - low
     - A sink of 55 to 95 uA in place of the bleed.
     - ``loop.analog_power_mw``.
   * - L16
     - With the ring stopped the buffer sat at 0.33 V and drew 0.72 mA.
     - low
     - The restorer input is parked at a rail while ``restart`` is asserted.
     - The project's ``buffer_park_current`` and ``buffer_park_level`` rows in the ``dco`` bench.
   * - L17
     - ``div_sel`` and ``lock`` came from logic, an NDIV write while locked took effect without a restart, GAINMUL topped out at 3.98.
     - low
     - Registered outputs, NDIV writes restart the sequence, span stated as 0.25 to 3.98.
     - Icarus sequencer cases (NDIV write while locked) and the reset test.
   * - L18
     - The raw step reached 56.8 ps at ss_hot with doubled wire loads.
     - low
     - Six fins on every GRO ring device.
     - ``tdc_raw_step`` (18 to 40 ps) at every corner. With doubled wire loads it reads 38.2 to 38.3 ps at ss_hot and 28.1 to 28.2 ps at tt (Wire loads).
   * - L19
     - At ff_cold 3.0 GHz needed band 0 near code 118, outside the window of 256 to 767.
     - high
     - The bank is moved down (6 fF fixed and a 2.3 fF unit a stage), and the end bands are measured again at codes 256 and 767.
     - The project's ``bank_low`` and ``bank_high`` rows, ``dco.f_min_ghz`` and ``dco.f_max_ghz``, the locked code at 3.0 and 4.0 GHz printed by the ``dco`` bench, ``model.lock_time_us`` at N = 12.
   * - L20
     - With the code loaded a cycle later and Ki = Kp/32, 0.85 of the target gain peaked 2.12 dB and 1.15 gave 10.4 MHz.
     - high
     - Ki = Kp/64 and GAIN moved to 31, after the model showed 4.8 MHz at 0.85 of the trimmed gain with 29. The later two-tap proportional path (a zero at fref/2 against the spur) added half a cycle of delay, and GAIN moved to 30. On the transistor block fits of all three corners 1.15 of the trimmed gain then gave 10.17 MHz at ss_hot, so GAIN moved to 29.
     - ``model.bandwidth_mhz`` and ``model.peaking_db``, each the worst over N = 12, 14 and 16 at 0.85, 1 and 1.15 of the trimmed gain.
   * - L21
     - After a 96-code step down a weak bleed let the rail fall 0.67 of the step in 8 cycles, and the trim read G 0.65 low.
     - high
     - Each trim window starts at least 6 cycles after a code decrease, and the model carries the rail's falling slew from a step-down deck.
     - The ``model`` bench's step-down fit, the logic bench's trim after a code step down, ``model.bandwidth_mhz``.
   * - L22
     - A bare 1 nH supply rang between 622 and 733 mV at 4 GHz.
     - high
     - A ``decap`` cell inside the IP, a bare 20 pF beside 80 pF damped by 3.9 ohm.
     - The project's ``supply_pin_ripple`` row, 0.9 mV at tt against 8 mV, after the decoupling was split into a bare 20 pF and 80 pF damped by 3.9 ohm.
   * - L23
     - A fine-step run in lock and the model's fits would take the tt loop bench to 44 to 48 minutes.
     - medium
     - Spur from the end of the whole run at tt, and of the phase-model run at ss_hot and ff_cold.
     - The minutes printed by the ``loop`` bench. At tt the whole run of 270 ns at the 5 ps step, fits included, took 26.3 minutes beside other runs (commit 541894f), and its spur floor of -87 dBc left no need of a finer step.

Review of the calibrated loop
-----------------------------

The calibrated loop (band search, gain trim, the model fitted at three corners, the doubled wire loads, the crossings and the 16-seed sweeps) was reviewed by reading the circuits, the benches, the model and the logic, and by running a few short decks, the logic's synthesis and the measurement cases. The findings M11 to M16 came from working cases through the revised plan. Where the last column says pending, the finding's fix is not built yet and its key in the pending list says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - At ss_hot the held GRO gains 0.028 raw step over every rest, 1.79 raw steps over 64 gates. At tt the rise-against-fall delay of the XOR, the enable driver and the GRO's enable buffers adds 1 to 2 ps a gate with mismatch. Both repeat every gate, and swap cancels neither.
     - high
     - The enable's polarity alternates from gate to gate (chopping), and the hold loss is traced to its mechanism and mended in the ring's gating or keepers. A per-gate offset trimmed in the decoder after lock is the fallback.
     - ``tdc_running_sum`` at every corner and the 16-seed sweep, ``gro_hold_loss`` at every corner, and the TDC error budget, which measures every term at three corners. The hold loss is traced to subthreshold conduction of the ring's stack nodes and the charge left by the gating pair as it stops (Design failures, GRO hold). A chopped gate was built and measured but not adopted (Design failures, Chopped enable). Pending (``review_m1_running_sum``).
   * - M2
     - At ss_hot strobe rises 143 ps after en falls and the output pins settle up to 271 ps after it, so a gate closing within about 130 ps of the falling edge is registered with bits from two gates (an error of 14 x 2^k raw steps).
     - high
     - A ``busy`` flag from a completion replica of the slowest sense flop, with a margin of three sigma of the output delay spread at ss_hot.
     - Pending (``review_m2_word_busy``).
   * - M3
     - The stage-0 copy latches with the ring's stop, so a stage-0 edge in the last tap-plus-latch delay is lost (1 word at tt and ss_hot on the CI seeds, up to 3 in 7 of 16 seeds at ff_cold).
     - high
     - p0 read from its tap like p1 to p6, and the race with the counter resolved by the decoder.
     - ``tdc_misread`` at every corner and the 16-seed sweep. Pending (``rovic:spec:tdc_misread``, ``sweep_tdc_misread``).
   * - M4
     - Band 15 at code 256 runs at 3.29 GHz at ff, 0.735 V, 125 C, so N = 12 ends in error 2 at a legal operating point, and bank_high's worst case (ss, -40 C) was never read.
     - high
     - A 3.0 fF band unit with its switches scaled to 4, 8, 16 and 32 fins, and the ring_bands deck driving the ring through the regulator.
     - ``bank_low_hot`` and the new ``bank_high_cold`` row (band 0 at code 767, at least 4.6 GHz at -40 C), both met at every corner with the 3.0 fF unit and its 4, 8, 16 and 32 fin switches: band 15 at code 256 at 2.80 GHz at ff, 0.735 V, 125 C and band 0 at code 767 at 4.88 GHz at ss, 0.665 V, -40 C, with every ring fed by its own regulator on transistors (``signoff sim -j 3 signoff/rovic.toml ring_bands``, commit e636710, schematic). The ``dco`` bench (``signoff sim -j 1 signoff/rovic.toml dco``, same commit) meets range_low (1.92 GHz worst), range_high (5.57 GHz worst), band_overlap (523 MHz worst) and periodic_jitter (1.85 ps worst) at every corner. At ff, 0.735 V, 125 C the model's cold start reaches the lock flag at N = 12, 14 and 16 with error code 0 (``signoff sim -j 1 signoff/rovic.toml model --corner ff_cold --at vdd=0.735 --at temp=125``, commit fdee39b, model fitted to the schematic blocks). The cold start at ss, 0.665 V, -40 C was not run, and the model and loop benches at the locked corners were not run on the new bank.
   * - M5
     - At ss, 125 C with passives at 0.8 the smallest DAC step is -0.65 LSB with mismatch, and in lock the code can drift onto the 217 LSB ns glitch of the major carry.
     - high
     - Matched switch overdrive, a current-sink bleed, and the carry glitch removed in the DAC. A carry-zone rule in the logic is a stopgap only.
     - Pending (``dac_carry_glitch``, ``crossing_dac_monotonic``, ``review_m5_carry_drift``).
   * - M6
     - The ss_hot and ff_cold settling runs replace the reference buffer, the gate and the GRO with an ideal integrator, so lock_settle and model_agreement there compare the model with another model.
     - high
     - The whole transistor loop at every corner where it fits in 30 minutes, elsewhere stand-ins only for the ring, the output buffer and the divider.
     - At ss_hot and ff_cold the ``loop`` bench takes lock_settle and model_agreement from the settling run with only the ring, output buffer and divider stood in by a phase model fitted at the corner, and the reference buffer, gate, GRO, DAC, regulator and decoupling on the schematic; the run with an ideal TDC is removed. In the bench runs of commit 753b358 the settling run met lock_settle (56.6 and 72.9 ns) and model_agreement (10.02% and 9.12%) at ss_hot and ff_cold. Covered.
   * - M7
     - The model's agreement starts the model at a rounded code and hides its own frequency error (1343 to 2265 ppm at the preset).
     - medium
     - Both runs answer the same pure 12-raw-step phase step, and the model's preset error is printed beside the row.
     - model_agreement starts the model at the run's exact start: its fitted ring scaled to the run's measured start frequency and its divider as many raw steps late as the run's first measured phase error, with the model's preset error printed beside it (``loop.model_preset_error_ppm``). Met at every corner in the bench runs: 10.04% at tt (commit 6f56978, against the whole transistor loop), 10.02% at ss_hot and 9.12% at ff_cold (commit 753b358, against the settling run). Covered.
   * - M8
     - The hold decks solve for an operating point that is singular at tt and ff_cold, so their rows are read at ss_hot only.
     - medium
     - Both decks start with uic from a full state and hold the step fine around the short gate.
     - ``gro_hold_errors``, ``gro_hold_errors_hot`` and ``gro_hold_cover`` are read and met at every corner, and ``gro_hold_loss`` is read at every corner and met at ff_cold only (run of ``.ci/run`` on a clean clone of commit 1e76b57). The loss at tt and ss_hot is pending (``rovic:spec:gro_hold_loss``).
   * - M9
     - An NDIV write during a search takes a decision from a measurement it never started, an NDIV write of the same N loads the preset without a restart, LOCKWIN and SETPOINT take any value, and a stopped reference leaves lock high.
     - medium
     - A new run clears the measurement, every NDIV write restarts, ranges with error 1, and a reference watchdog.
     - Pending (``review_m9_logic_edges``).
   * - M10
     - The dither takes 12 bits of an LFSR shifted one bit a cycle, so successive words share eleven bits and the in-band code noise is 2.7 to 3.1 dB above the budget's line.
     - low
     - The generator advances a whole word each cycle, or the model carries the measured dither spectrum.
     - Pending (``review_m10_dither_word``).
   * - M11
     - A chop ahead of the GRO cancels the gate's fixed 2 ps of extra width as well, leaving the GRO's own -2 ps a gate (about 5 raw steps over 64 gates at tt).
     - high
     - The polarity is undone at or before the GRO's en, the fixed width sits after that point, and the GRO's own term is held to 0.005 raw step a gate with mismatch from a two-instance deck.
     - ``gro_fixed_term`` (``gro_fixed`` bench, in the sign-off, not met) and ``tdc_running_sum``. Pending (``review_m11_gro_fixed_term``).
   * - M12
     - With one completion flag, a slow trim window at ss_hot still lets the gate measurement take its advance from a settling word.
     - high
     - Two flags, ``open`` and ``busy``, and neither the decoder nor the gate measurement uses a word registered while busy.
     - Pending (``review_m2_word_busy``).
   * - M13
     - The counter's lowest bit flips once a ring cycle, so it cannot settle the race between p0 and the counter.
     - high
     - A second toggle flop on p0's falling edge with its own sense flop.
     - Pending (``rovic:spec:tdc_misread``).
   * - M14
     - At ss_hot neighbouring bands lie 260 to 340 codes apart, so a carry-zone move from 512 has no target inside the window and clear of a carry.
     - medium
     - The carry glitch is removed in the DAC; a stopgap rule moves only to a legal neighbour.
     - Pending (``review_m5_carry_drift``).
   * - M15
     - A reference-loss detector clocked in the reference domain never acts when the reference stops.
     - high
     - A clockless watchdog in the reference buffer that clears the lock flop asynchronously and latches error with code 0.
     - Pending (``review_m9_logic_edges``).
   * - M16
     - A sharp stand-in divider edge into the transistor gate stops the transient.
     - medium
     - The stand-in's output is a smooth edge, a sine 3% short of the rails.
     - The phase-model divider's div is a sine of the divided phase 3% short of the rails, steepened by tanh to an edge of about 30 ps, and the settling runs at ss_hot and ff_cold into the transistor gate reach their end (bench runs of commit 753b358). Covered.

Review of the TDC plan after the flow
-------------------------------------

The TDC's error budget, the GRO, the gate, the decoder, the lock detector and the ramp measurement were read against the running-sum row, and the tdc deck and the tt closed loop were rerun with their time steps forced finer and with ngspice's own error control.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The budget leaves 0.0039 raw step a gate after the first start, the last stop and the edge spread, not 0.008, and its bounded terms alone reach 1.44 to 1.51 raw steps at the worst seed. A trim handed to the loop as whole codes adds a sawtooth of up to one step.
     - high
     - The bounded circuit terms are cut first. The running sum with each seed's own mean drift removed, over 16 seeds, decides whether a per-gate trim can meet the row, and a trim passes its fractional bits to the loop error.
     - Pending (``review_t1_decision_figure``).
   * - T2
     - The GRO's fixed term moved from -1.99 to +0.20 ps a gate between 160 and 220 ps gates, so a trim taken from wide calibration gates misses the operating width. The hold-loss mend raises the ss_hot raw step by 7.6%.
     - high
     - The trim's estimate contains a gate at the operating width, alternates the order of its displaced gates and keeps one trim for each stop parity. The mend's start term is measured at 150 and 358 ps and tdc_raw_step is read with doubled loads before the mend is taken.
     - Pending (``review_t2_offset_dependence``).
   * - T3
     - With a later stage-0 latch the ff_cold gate 58 of seed 1 still read 13.52 steps, because the counter took part of a tap edge that its keeper pulled back. A toggle flop on p0's falling edge sees the same pulse.
     - high
     - A second counter clocked half a ring period from stage 0, the decoder choosing the counter whose edge lies farthest from the stop, and strobe after the later latch and a full carry at ss_hot. A misread is judged by the running error.
     - Pending (``rovic:spec:tdc_misread``, ``review_t3_two_counters``).
   * - T4
     - A calibration gate of t0+4T at ss_hot and N = 12 settles after the falling-edge register, and the unmasked lock detector drops lock on four such gates.
     - high
     - Calibration gates no wider than 2T either side of t0, the filter and the lock detector masked on those cycles, and a pseudo-random schedule.
     - Pending (``review_t4_calibration_gates``).
   * - T5
     - A trim checked against the ramp run's own drift reaches it by construction.
     - medium
     - The model takes the offset's measured dependence on width, stop state, swap and rest from separate transistor decks.
     - Pending (``review_t4_calibration_gates``).
   * - T6
     - At ss_hot and ff_cold lock_settle and model_agreement come from a settling run with an ideal TDC, and no run on transistors alone is made.
     - high
     - lock_settle and model_agreement from the run with only the ring, buffer and divider stood in, and lock_count, lock_sign and ref_spur from sixteen cycles on transistors alone started in lock.
     - At ss_hot and ff_cold lock_settle and model_agreement come from the settling run (M6), and lock_count, lock_sign and ref_spur from a run in lock with every block on the schematic, started at the preset code 3 raw steps late and run for 32 reference cycles, the last 16 of which give the count and the spur. In the bench runs of commit 753b358, whose run in lock lasted 19 cycles, it gave lock_count 0 (ss_hot) and lock_sign 1 at both corners, but settled too late for a spur (Design failures, "Run in lock too short for the spur"); the 32-cycle run is in the CI run named in the README. Covered, with the in-lock start at the preset code, not at the code that matches the reference, listed (``review_t6_in_lock_start``).
   * - T7
     - The tdc deck's words and running sum changed when its forcing sines ran twice as fast (1.134 to 1.571 raw steps at tt), because ngspice checked the truncation error only on charges above 1e-14 C and the sines alone held the step.
     - high
     - chgtol of 3e-18 C in every deck through the sign-off's spice includes, no forcing source in any deck, and only the step ceilings a measurement needs.
     - Every bench of the sign-off, and the Convergence document (``make convergence``), which reruns each transient figure at its worst corner with the error control tightened. The tdc bench's running sum and the model's bandwidth and jitter move by more than the check allows, and the tt loop has not been rerun with the tightened control (Pending, ``convergence_tdc_running_sum``, ``convergence_model_trim``, ``convergence_loop``).
   * - T8
     - In the tt loop at a 2.5 ps ceiling the code crossed 575/576 four times and the phase jumped by 30 to 35 ps each time, and with chgtol the lock flag did not rise within 270 ns.
     - high
     - The DAC's carry glitch is removed in the DAC, and the closed loop runs at 200 steps a ring cycle.
     - The ``dac_glitch`` rows at every corner (0.18 to 1.26 LSB ns), and the loop rows on converged steps. The rows assume the bits arrive within about 15 ps of each other (Pending, ``dac_input_skew``).
