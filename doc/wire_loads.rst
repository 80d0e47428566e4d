Wire loads
==========

No analog block of ROVIC is drawn, so every internal net of every block carries an estimated wire load of 0.15 fF (``cwire``, from ``circuits/wire_single.sp``). The estimate is tested by running every row again with 0.3 fF on every net (``circuits/wire_double.sp``, selected by ``-D wire=double``). ``make wire-loads`` makes that run and writes the table at the end of this page from it and from the single-load run that ``make signoff`` leaves. Every figure on this page comes from the schematic.

Runs
----

Doubled loads
   ``signoff run signoff/rovic.toml -D wire=double -j 4`` on commit 96d2fab, beside other runs on the same 8 cores. It took 99 minutes and ended in SIGNOFF FAIL, for the rows listed under Rows missed with doubled loads. The ``band_monotonic`` and ``bank_low_hot`` rows were added after that commit, and their doubled figures come from ``signoff sim -j 3 signoff/rovic.toml ring_bands -D wire=double`` on commit 4da9d74.

Single loads
   The full run of ``.ci/run`` on a clean clone of commit 46002d3. Between 46002d3 and 96d2fab only the ``tdc`` bench changed (longer fine-step windows, and a raw step that leaves out a gate with fewer than three ring edges), so the ``tdc`` figures come from ``signoff sim -j 1 signoff/rovic.toml tdc --corner C`` on commit 96d2fab. The ``ring_bands`` figures come from ``signoff sim -j 3 signoff/rovic.toml ring_bands`` on commit 4da9d74. The circuits are the same in every run.

Margin is the distance from the figure to the nearest limit, negative where the limit is missed, and the move is the margin with doubled loads less the margin with single loads. A row of which one corner gave no figure is not written to the sign-off values, so the table leaves it out with doubled loads. Its figures are given below from the same run's bench logs.

Rows missed with doubled loads
------------------------------

These rows are met with single loads and missed, or not measured, with doubled loads. Each is kept as a row and stands in the pending list.

``lock_typical`` (tt)
   The logic's lock flag did not rise within the 270 ns transistor run. The ring runs slower on the same code, and the preset from the model's cold start at band 4, code 472 left 3013 ppm of frequency error on transistors, twice the 1510 ppm with single loads. The phase error settled within 3 raw steps at 97.4 ns (69.4 ns with single loads), which leaves too few of the 32 cycles in lock that the flag counts before the run ends.

``model_agreement`` (ff_cold)
   20.24% against 20%, from 16.07%. The preset residual on transistors rose from 1343 to 2148 ppm, and the trim set GAINMUL to 78 in place of 59. The row was already the closest at ff_cold, where one GAINMUL step moves it by several points (Design failures, "Loop bench staircase DAC sweep against the model bench's DC sweep").

``tdc_raw_step``, ``tdc_running_sum`` and ``tdc_misread`` (ss_hot)
   Seed 3 stopped with a time step too small at 114.76 ns, in a rest 1.5 ns after a gate, where no window holds the step fine. Seeds 1 and 2 read raw steps of 38.30 and 38.20 ps (limit 40), running sums of 17.5 and 10.5 raw steps and 1 and 3 misread words.

``dac_power_up`` (ff_cold)
   The power-up deck stopped with a time step too small at 308 ns, on the bench's input node ``low``. With single loads the same deck settled in 119 us.

Moves of note
-------------

The GRO raw step grew by 10 to 12%, to 28.1 to 28.2 ps at tt, 38.2 to 38.3 ps at ss_hot and 21.7 to 21.8 ps at ff_cold, all inside 18 to 40 ps. The ss_hot margin falls to 1.7 ps, so the six-fin ring devices of the GRO now keep the raw step in range (Design failures, "GRO raw step out of range with doubled wire loads"). The running sum of the TDC grew with the loads (6.8 to 13.4 raw steps at tt, 4.3 to 10.4 at ff_cold) and so did the misread words (up to 6 at tt), both rows already unmet.

The ring slowed by about 3% at the top of its range (``range_high`` and ``bank_high`` lost 0.17 to 0.21 GHz), while the slow end barely moved, because the band capacitors there outweigh the wires. The model rows stayed inside their limits. Jitter at ss_hot rose from 4.20 to 4.89 ps against 5 ps, the smallest margin of the model rows. The reference spur at ff_cold rose from -44.8 to -38.7 dBc against -35 dBc.

The regulator, DAC and reference decks moved by less than 1% of their margins, because their nets carry far more than a femtofarad.

Table
-----

.. include:: wire_loads_table.rst
