Wire loads
==========

No analog block of ROVIC is drawn, so every internal net of every block carries an estimated wire load of 0.15 fF (``cwire``, from ``circuits/wire_single.sp``). The estimate is tested by running every row again with 0.3 fF on every net (``circuits/wire_double.sp``, selected by ``-D wire=double``). ``make wire-loads`` makes that run and writes the table at the end of this page from it and from the single-load run that ``make signoff`` leaves. Every figure on this page comes from the schematic.

Runs
----

Doubled loads
   ``signoff run signoff/rovic.toml -D wire=double -j 4`` on commit 96d2fab, beside other runs on the same 8 cores. It took 99 minutes and ended in SIGNOFF FAIL, for the rows listed under Rows missed with doubled loads. The ``band_monotonic`` and ``bank_low_hot`` rows were added after that commit, and their doubled figures come from ``signoff sim -j 3 signoff/rovic.toml ring_bands -D wire=double`` on commit 4da9d74.

Single loads
   The full run of ``.ci/run`` on a clean clone of commit 46002d3. Between 46002d3 and 96d2fab only the ``tdc`` bench changed (longer fine-step windows, and a raw step that leaves out a gate with fewer than three ring edges), so the ``tdc`` figures come from ``signoff sim -j 1 signoff/rovic.toml tdc --corner C`` on commit 96d2fab. The ``ring_bands`` figures come from ``signoff sim -j 3 signoff/rovic.toml ring_bands`` on commit 4da9d74. The circuits are the same in every run.

TDC bench and hold decks
   The ``tdc`` bench stopped at ss_hot in the doubled run above, and the hold decks have started from a generated full state since it. Their doubled figures come from ``signoff sim -j 2 signoff/rovic.toml tdc --corner C -D wire=double`` on commit d9b895d, whose bench holds a finer step in the rest after each gate (Design failures, "tdc bench stopped on a late sense flop"), and from ``signoff sim -j 3 signoff/rovic.toml gro_hold gro_hold_loss -D wire=double`` on commit 55dabed. The single-load ``tdc`` figures are those of commit 96d2fab above, and the single-load hold figures those of commits 23384af and 2b4e73a (Design failures, "Hold decks singular when cold"). The table at the end of this page has not been made again, because that takes the values of a whole doubled run, so its rows of these benches are replaced by the table under TDC and GRO hold.

Margin is the distance from the figure to the nearest limit, negative where the limit is missed, and the move is the margin with doubled loads less the margin with single loads. A row of which one corner gave no figure is not written to the sign-off values, so the table leaves it out with doubled loads. Its figures are given below from the same run's bench logs.

Rows missed with doubled loads
------------------------------

These rows are met with single loads and missed, or not measured, with doubled loads. Each is kept as a row and stands in the pending list.

``lock_typical`` (tt)
   The logic's lock flag did not rise within the 270 ns transistor run. The ring runs slower on the same code, and the preset from the model's cold start at band 4, code 472 left 3013 ppm of frequency error on transistors, twice the 1510 ppm with single loads. The phase error settled within 3 raw steps at 97.4 ns (69.4 ns with single loads). A rerun of the ``loop`` bench with doubled loads (``signoff sim -j 3 signoff/rovic.toml loop -D wire=double`` on the bench of commit 8b35252, where the tt run is the same whole transistor loop) repeated the preset, the settling at 97.364 ns and the missing flag, and its edge-measured phase error stayed within 1.5 raw steps from 117 ns to the end. The 32 cycles that the flag counts would then end near 245 ns, before the run's end, so the run's length does not explain the miss. Its cause has not been found. Words read a ring cycle short, which reset the count and of which the doubled ``tdc`` bench reads up to 6 in 64 gates at tt, are the suspect that was not checked.

``model_agreement`` (ff_cold)
   20.24% against 20%, from 16.07%. The preset residual on transistors rose from 1343 to 2148 ppm, and the trim set GAINMUL to 78 in place of 59. The row was already the closest at ff_cold, where one GAINMUL step moves it by several points (Design failures, "Loop bench staircase DAC sweep against the model bench's DC sweep").

``tdc_misread`` (ff_cold)
   Seeds 1 and 3 each read one word more than 2 raw steps from its input time (ramp gates 15 and 36, +2.22 and +2.05 raw steps), where single loads read none. The row is already missed at tt and ss_hot with single loads.

``dac_power_up`` (ff_cold)
   The power-up deck stopped with a time step too small at 308 ns, on the bench's input node ``low``. With single loads the same deck settled in 119 us.

Moves of note
-------------

The GRO raw step grew by 10 to 12%, to 28.1 to 28.2 ps at tt, 38.2 to 38.3 ps at ss_hot and 21.7 to 21.8 ps at ff_cold, all inside 18 to 40 ps. The ss_hot margin falls to 1.7 ps, so the six-fin ring devices of the GRO now keep the raw step in range (Design failures, "GRO raw step out of range with doubled wire loads"). The running sum of the TDC and its misread words grew with the loads, and both rows were already unmet (TDC and GRO hold).

The ring slowed by about 3% at the top of its range (``range_high`` and ``bank_high`` lost 0.17 to 0.21 GHz), while the slow end barely moved, because the band capacitors there outweigh the wires. The model rows stayed inside their limits. Jitter at ss_hot rose from 4.20 to 4.89 ps against 5 ps, the smallest margin of the model rows. The reference spur at ff_cold rose from -44.8 to -38.7 dBc against -35 dBc.

The regulator, DAC and reference decks moved by less than 1% of their margins, because their nets carry far more than a femtofarad.

TDC and GRO hold
----------------

The ``tdc`` figures are those of the worst of seeds 1 to 3, and the hold figures come from one run of each deck. The runs are those named under Runs.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Limit
     - Single
     - Doubled
     - Margin, single
     - Margin, doubled
   * - tdc_raw_step
     - tt
     - 18 to 40 ps
     - 25.65
     - 28.14
     - 7.65
     - 10.14
   * - tdc_raw_step
     - ss_hot
     - 18 to 40 ps
     - 34.27
     - 38.32
     - 5.73
     - 1.68
   * - tdc_raw_step
     - ff_cold
     - 18 to 40 ps
     - 20.19
     - 21.72
     - 2.19
     - 3.72
   * - tdc_running_sum
     - tt
     - at most 1.5 steps
     - 4.07
     - 13.42
     - -2.57
     - -11.92
   * - tdc_running_sum
     - ss_hot
     - at most 1.5 steps
     - 10.30
     - 17.52
     - -8.80
     - -16.02
   * - tdc_running_sum
     - ff_cold
     - at most 1.5 steps
     - 3.91
     - 10.37
     - -2.41
     - -8.87
   * - tdc_misread
     - tt
     - at most 0 words
     - 1
     - 6
     - -1
     - -6
   * - tdc_misread
     - ss_hot
     - at most 0 words
     - 1
     - 4
     - -1
     - -4
   * - tdc_misread
     - ff_cold
     - at most 0 words
     - 0
     - 1
     - 0
     - -1
   * - gro_hold_errors
     - tt, ss_hot, ff_cold
     - at most 0 words
     - 0
     - 0
     - 0
     - 0
   * - gro_hold_errors_hot
     - tt, ss_hot, ff_cold at 125 C, 0.735 V
     - at most 0 words
     - 0
     - 0
     - 0
     - 0
   * - gro_hold_cover
     - tt, ss_hot, ff_cold
     - at least 3 gates
     - 3
     - 3
     - 0
     - 0
   * - gro_hold_loss
     - tt
     - at most 0.005 raw steps
     - 0.0101
     - 0.0057
     - -0.0051
     - -0.0007
   * - gro_hold_loss
     - ss_hot
     - at most 0.005 raw steps
     - 0.0283
     - 0.0275
     - -0.0233
     - -0.0225
   * - gro_hold_loss
     - ff_cold
     - at most 0.005 raw steps
     - 0.0044
     - 0.0049
     - 0.0006
     - 0.0001
   * - gro_hold_loss_hot
     - tt at 125 C, 0.735 V
     - at most 0.005 raw steps
     - 0.0328
     - 0.0439
     - -0.0278
     - -0.0389
   * - gro_hold_loss_hot
     - ss_hot at 125 C, 0.735 V
     - at most 0.005 raw steps
     - 0.0326
     - 0.0253
     - -0.0276
     - -0.0203
   * - gro_hold_loss_hot
     - ff_cold at 125 C, 0.735 V
     - at most 0.005 raw steps
     - 0.0197
     - 0.0226
     - -0.0147
     - -0.0176

Over seeds 1 to 3 the doubled running sums were 6.78 to 13.42 raw steps at tt, 10.47 to 17.52 at ss_hot and 4.33 to 10.37 at ff_cold, and the misread words 0 to 6, 1 to 4 and 0 to 1. The mean error a gate was +0.106 to +0.210 raw step at tt, +0.164 to +0.274 at ss_hot and +0.064 to +0.158 at ff_cold. At ss_hot it was +0.071 to +0.161 with single loads. At ss_hot the p4 sense flop of seed 3 settled 1.2 ns after strobe at ramp gate 25, which had stopped the full run (Design failures, "tdc bench stopped on a late sense flop"). Seeds 1 and 2 at ss_hot, which completed in the full doubled run, read the same figures there as here to the printed digits, and the tt and ff_cold ranges are those of the full run as well.

The hold decks read no changed word and three count steps at every corner. The raw step of the hold-loss deck was 27.87 ps at tt, 37.83 ps at ss_hot and 21.59 ps at ff_cold. The hold loss at tt fell from 0.0101 to 0.0057 raw step with the loads, and at ff_cold it rose from 0.0044 to 0.0049, 0.0001 inside its limit. At 125 C and 0.735 V it rose at tt and ff and fell at ss. Why the loss moves in either direction with the loads has not been examined. Every hold-loss row missed with doubled loads was already missed with single loads.

With single loads the step control of commit d9b895d leaves the ``tdc`` figures as they were. At ss_hot (``signoff sim -j 2 signoff/rovic.toml tdc --corner ss_hot`` on commit 55dabed, and on commit b579e6f, whose bench is that of d9b895d) every printed figure of the three seeds is the same before and after, except the running sum of seed 2, 4.5704 before and 4.5705 after, and both runs give the single-load figures of the table above.

Table
-----

.. include:: wire_loads_table.rst
