Planted faults
==============

The sign-off configuration lists four faults. The faults check plants each one in a copy of the project, rebuilds what it touches and reruns the specification row that must catch it, at every corner. A fault counts as caught only when that row passes without it and fails with it. Every fault is a patch that the check applies to the copy, and the product carries no switch for it.

.. list-table::
   :header-rows: 1
   :widths: 16 34 20 15 15

   * - Fault
     - Slip
     - Row that catches it
     - Without the fault (tt)
     - With the fault (tt)
   * - ``band_weight``
     - The band capacitor ``Cc3`` of the ring is 12 fF, the weight of the bit-2 line, in place of 24 fF. Band code 8 then switches 60 fF into the ring against 63 fF for band code 7.
     - ``band_monotonic`` (``ring_bands.band_step_min_pct``, at least 1%)
     - 4.43%
     - -2.26% (band 8 at 3.076 GHz, band 7 at 3.007 GHz)
   * - ``dac_leg_phase``
     - The bit-8 leg switches of the DAC take ``d8`` ahead of its inverter in place of ``b8``, so the leg connects vl when ``d8`` is high. Codes 0 and 1023 give the levels of codes 256 and 767.
     - ``dac_polarity`` (``dac.span_mv``, at least 200 mV)
     - 249.9 mV
     - 124.8 mV
   * - ``band_search_sign``
     - The binary band search of the sequencer takes the slow reading with the wrong sign, so each reading moves the search away from the target band. The build remakes the Verilated logic and the logic bench.
     - ``logic_bench`` (``logic.failures``, at most 0)
     - 0 checks
     - 18 checks
   * - ``code_output_edge``
     - Both output delays of the DAC code in the logic's SDC are taken from the falling edge of ref, although the code register launches on the rising edge. The flow repairs against that constraint and the sign-off timing of the flow bench reads it.
     - ``logic_setup`` (``flow.setup_slack_ns``, at least 0)
     - +0.2343 ns
     - -1.4280 ns (-1.2751 ns at the fast library)

The figures come from ``signoff sim -j 1 signoff/rovic.toml BENCH --corner tt`` on commit 1177ee1, once in the project and once in a copy with the patch applied. The ``band_weight`` figures are from the present bank of 3.0 fF units, from ``signoff sim -j 3 signoff/rovic.toml ring_bands`` on commit e636710 and ``signoff sim -j 1 signoff/rovic.toml ring_bands --corner tt`` in a copy of that commit with the patch applied. The faults check itself has not been run with the present bank, and its figures below are from the earlier bank of 2.3 fF units. The ring and DAC figures are from the schematic. The logic figure is from the logic bench, which closes the Verilated logic around the loop model.

The faults check of ``signoff run signoff/rovic.toml --only spec,faults -j 1`` on commit b066efc caught all three faults in 84 s, after 128 minutes of the clean specification check that it compares against. ``band_weight`` read -1.56% at tt, -1.83% at ss_hot and -1.11% at ff_cold, and ``dac_leg_phase`` read 124.8 mV, 118.3 mV and 131.0 mV. With ``--only faults`` alone the check runs the whole clean specification check again for every fault, so ``spec`` is named with it.

The ``code_output_edge`` figures come from the routed logic with the flow's RC extraction, without the fault from ``signoff sim -j 1 signoff/rovic.toml flow`` on commit 53adf57 and with it from ``sh flow/run.sh`` in a copy of commit 53adf57 with the patch applied. With the fault the code is required 1.1 ns before the rising edge that launches it, so the flow's repair finds ten violating endpoints at every stage and cannot mend them, and the code outputs set the worst slack at both libraries (``dac_code[1]`` at the slow one). Hold, routing and power stay as they were (+0.0178 ns, no violation, 0.832 mW). The copy's flow took 31 minutes while other simulations shared the machine, and its detailed router six iterations (1173, 88, 35, 4 and 4 violations, then none). In the faults check of the run of ``.ci/run`` on commit bb17086 the fault was caught, and the goals read power_total_mw = 2.3543 mW and power_stretch_margin_mw = 13.646 mW. The same faults check took 1734 s, the flow's copy being the longest, and it could not judge ``band_weight``, because ``band_monotonic`` had no figure without the fault after its deck ran past its minutes (Design failures, "Benches ran past their minutes in a full run"). A slip that moves only the maximum delay is not caught by slack. With the minimum delay still on the rising edge, written after it without ``-add_delay``, OpenSTA found no setup path to the code pins at all. The flow bench then counts them in ``unconstrained_endpoints`` and names each one (Design failures, "Layout fault left the code outputs untimed").

Without ``dac_leg_phase`` the span is 236.9 mV at ss_hot and 262.4 mV at ff_cold. With it the step from code 511 to 512 still rises (1027 LSB of the shortened span), so ``dac_major_carry`` passes. Bit 8 is chosen because a slip in bit k narrows the span by 2^(k+1) LSB. Bits 0 to 6 would leave the span above 200 mV at every corner, and bit 7 about 197 mV at ff_cold, too near the limit to be a sure catch.

With ``band_search_sign`` 16 cases of the logic bench miss. Every cold start, at each corner's fit and each N, ends in band 0 or band 15 without lock (error code 3). The cases near the end code and the major carry, the drift to the rail, the stopped clock and the trim after a step down miss their lock too, and the case outside every band ends with error code 3 in place of 2. The reset test still passes.

Band order bench
----------------

The ``ring_bands`` bench runs 16 copies of the ring, one for each band code, side by side in one transient, with two more for the ends of the locked code window (band 15 at code 256 and band 0 at code 767). Every ring drives its own output buffer (``restart`` deasserted, fabric and divider loads as in the ``dco`` bench) and starts from the kick that the ``dco`` bench uses. The band bits reach the ring through 100 ohm to vdd or ground. Every ring is fed by a regulator of its own on transistors, so each rail carries only its ring's load. The 16 band rings take vset from a DAC at code 512, and the two end rings from DACs at codes 256 and 767. The trapezoidal step is at most 2 ps, which gives at least 50 steps a cycle up to 10 GHz, and the run lasts 8 ns, so that band 15 at ss and -40 C still gives nine rising edges. Each frequency is read over six cycles from the third rising edge of ``osc`` (four cycles from the second for band 15 at code 256) through half of vset. A measure that finds no edge voids the run, because every frequency rests on two of them.

``band_step_min_pct`` is the smallest fall in frequency from band b to band b + 1 over the 15 steps. The ``band_monotonic`` row requires at least 1%, because the band search reads the bands as ordered.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rail of band 0 (V)
     - Band 0 (GHz)
     - Band 15 (GHz)
     - Smallest step (%)
     - Smallest step, ``dco`` curves (%)
     - Run time (s)
   * - tt
     - 0.4756
     - 5.770
     - 1.899
     - 4.43
     - 4.41
     - 220
   * - ss_hot
     - 0.4522
     - 4.931
     - 1.432
     - 4.75
     - 4.75
     - 178
   * - ff_cold
     - 0.4990
     - 6.891
     - 2.723
     - 3.94
     - 3.98
     - 236

The bench figures are from ``signoff sim -j 3 signoff/rovic.toml ring_bands`` on commit e636710 (schematic), three decks at a time beside other runs on the same 8 cores. The rail is the average of band 0's regulated rail from 1 to 8 ns. The column of the ``dco`` curves is read from the tuning curves at code 512 that the ``dco`` bench wrote in ``signoff sim -j 1 signoff/rovic.toml dco`` on the same commit, where every ring has the regulator too. Every band frequency of the bench lies within 0.8% of those curves. In every corner the smallest step is the one from band 14 to band 15.

Effect of the band fault on the model
-------------------------------------

``band_weight`` raises bands 8 to 15 by 6.2% to 8.8% at tt (``ring_bands`` bench), so the model's tuning curves, the bands chosen by the cold starts and the points at which the ring noise is estimated all change. No model row leaves its limit, and the fault is caught by ``band_monotonic`` alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - Without the fault
     - With the fault
   * - ``model.bandwidth_mhz``
     - 5.385
     - 5.482
   * - ``model.peaking_db``
     - 1.271
     - 1.260
   * - ``model.lock_time_us``
     - 1.040
     - 0.956
   * - ``model.jitter_ps``
     - 3.112
     - 3.289
   * - ``model.divide_error``
     - 0
     - 0
   * - Cold start at N = 12
     - band 10, code 607
     - band 11, code 556
   * - Cold start at N = 14
     - band 7, code 561, GAINMUL 98
     - band 7, code 560, GAINMUL 92
   * - Cold start at N = 16
     - band 5, code 575, GAINMUL 96, 0.948 us
     - band 5, code 575, GAINMUL 100, 0.864 us
   * - 3.5 GHz point of the noise estimate
     - band 7, code 561
     - band 8, code 526

Both columns come from the ``model`` bench at tt (``signoff sim -j 1``, commit 1177ee1), with the loop model fitted to the schematic blocks, the second in a copy with the patch applied. They were made with the earlier bank of 2.3 fF units and were not run again with the present one. The jitter estimate is taken at the 3.5 GHz point, which moves from band 7 to band 8, and its ring share rises from 2.73 ps to 2.92 ps.
