Loop model
==========

The loop model is an event-driven C++17 simulator built around the logic itself. The RTL in ``rtl/`` is compiled with Verilator, and the analog blocks around it are small classes whose parameters come from a fit file. It gives the rows of the specification that are taken from the model (bandwidth, peaking, lock time, jitter and divider modes), the band, code and gain multiplier that the closed-loop transistor bench starts from, and the loop that the logic bench closes around the RTL. Every figure it prints says that it comes from the model.

What the model carries
----------------------

Time advances from event to event: reference edges (both edges clock the logic), oscillator edges, divider edges, the edges that open and close the GRO gate, and the strobe that latches the word.

.. list-table::
   :header-rows: 1

   * - Block
     - Model
   * - Logic
     - The Verilated ``rovic_logic``, clocked by the reference. The word is presented before each falling edge and the outputs are read after each rising edge. Register writes go out one a cycle, starting two edges after reset release.
   * - DAC
     - ``vset`` at every code from ``dac_vset_v``, so the measured steps of the ladder enter.
   * - Regulator
     - ``vreg`` settles to the rail of the tuning curves (``rail_v`` against ``vset``) with the fitted pole, and falls no faster than ``regulator_fall_v_per_s``.
   * - Oscillator
     - The band's tuning curve, interpolated linearly in ``vreg``. Each period is taken at the rail half a period ahead. White and flicker noise of the ring and of the rail are added to every period.
   * - Divider
     - Counts oscillator edges by the fitted count of the mode that ``div_sel`` selects, and gives ``div`` after ``divider_delay_s``. ``div_restart`` holds it, and its release on a reference edge starts the count.
   * - Gate
     - ``en`` rises on the first of ref and div and falls on the other, each after its path delay from ``gate_delay_s``. ``swap`` exchanges the two paths, and a gate takes the value that ``swap`` had when the previous gate closed. The sign records which edge came first.
   * - GRO
     - Its phase advances only while ``en`` is high and is held in between. The strobe follows the fall of ``en`` by 20 ps and latches the phase, quantised to the raw step, as the seven phase bits and the 4-bit counter that the hardware presents. ``tdc_open`` stays high until the strobe.

The model carries no quantization of its own beyond the GRO and the DAC codes that the logic writes, so TDC and DAC quantization, the delta-sigma modulator and its dither are those of the RTL.

Fit file
--------

A fit file is plain text, one ``key = value ...`` line each, values separated by white space in SI units. ``#`` starts a comment. A missing key, an unknown key, a key given twice, a wrong count of values or a value that is not a number stops the model with exit code 2 and a message that names the key.

.. list-table::
   :header-rows: 1

   * - Key
     - Values
     - Meaning
   * - ``corner``
     - 1 word
     - corner name, echoed in the output
   * - ``vdd_v``
     - 1
     - supply
   * - ``fref_hz``
     - 1
     - reference frequency
   * - ``gro_step_s``
     - 1
     - GRO raw step
   * - ``gate_delay_s``
     - 2
     - delay from the ref pin and from the div pin to the ``en`` edge that each causes
   * - ``divider_delay_s``
     - 1
     - ``clk_div`` edge to ``div`` edge
   * - ``divider_counts``
     - 3
     - oscillator cycles in a ``div`` period in the modes N = 12, 14 and 16
   * - ``tuning_codes``
     - K, at least 3, increasing
     - DAC codes of the tuning curves
   * - ``tuning_band_0`` to ``tuning_band_15``
     - K each
     - oscillator frequency of each band at those codes
   * - ``rail_v``
     - K, increasing
     - regulated rail at those codes
   * - ``dac_vset_v``
     - 1024
     - ``vset`` at every code
   * - ``regulator_pole_hz``
     - 1
     - small-signal pole of ``vreg`` against a code step
   * - ``regulator_fall_v_per_s``
     - 1
     - falling slew of ``vreg`` after a code step down
   * - ``ring_pn_dbc_hz_at_1mhz``
     - 1
     - free-running ring phase noise at 1 MHz (1/f^2 region) at 3.5 GHz
   * - ``ring_flicker_corner_hz``
     - 1
     - 1/f^3 corner of the ring's phase noise
   * - ``rail_noise_v_rthz``
     - 1
     - white noise density on ``vreg``
   * - ``rail_flicker_corner_hz``
     - 1
     - 1/f corner of the rail noise
   * - ``ref_floor_dbc_hz``
     - 1
     - reference phase noise floor, an input condition

The ring's fractional frequency noise is taken as the same at every frequency, so its phase noise scales with the square of the carrier from the 3.5 GHz point. The files in ``tests/cases/`` are hand-written test cases for the model's tests and the logic bench, written by ``tests/cases/make_fits.py`` from figures typed into it. They are not fits of block simulations.

Command line
------------

``build/model/rovic_model MODE --fit FILE --n N [options]`` prints ``name = value`` lines on standard output and ``note:`` lines that name the source of the figures. It exits with 0 on success, 1 when a run fails (for example no lock flag within the watchdog) and 2 on a bad command line or fit file.

.. list-table::
   :header-rows: 1

   * - Mode
     - Run
     - Figures
   * - ``cold``
     - Reset, release, NDIV and ``run``, then reference cycles until the lock or error flag rises
     - ``lock_time_us`` (reset release to the lock flag, only when locked), ``lock``, ``error_code``, ``band``, ``code`` (mean over 128 cycles after the flag), ``gainmul``, ``residual_ppm`` (frequency error of that band and code on the tuning curves)
   * - ``loop``
     - The cold start, 200 cycles more in lock, then the linear loop at the band, code and multiplier reached
     - ``bandwidth_mhz``, ``peaking_db``, the same at 0.85 and 1.15 of the trimmed gain (``bandwidth_low_mhz``, ``peaking_low_db``, ``bandwidth_high_mhz``, ``peaking_high_db``), ``jitter_ps`` and its share from each source (``jitter_ring_ps``, ``jitter_rail_ps``, ``jitter_dac_ps``, ``jitter_tdc_ps``, ``jitter_ref_ps``), ``jitter_low_ps`` at 0.85 of the trimmed gain, ``jitter_simulated_ps`` from the ``div`` edges of the event-driven run in lock (see below), the codes that run spans (``code_low``, ``code_high``) and ``dac_step_error_lsb``, and the filter gains, code latency and detector gain used
   * - ``step``
     - Track mode from ``--band``, ``--code`` and ``--gainmul``, with the first ``div`` edge ``--late-steps`` raw steps (12 by default) beyond the set point
     - ``initial_error_steps``, and the phase error of every reference cycle from edge times in ``--csv``
   * - ``divider``
     - The model's divider with the fitted counts, over 16 output periods
     - ``divide_error``, the largest difference between a count and N
   * - ``spur``
     - The cold start (or track mode from presets), 200 cycles more in lock, then ``--windows`` windows of 16 reference cycles, each starting on a reference edge
     - ``spur_fref_dbc`` and ``spur_half_dbc`` (worst window), ``spur_fref_mean_dbc`` and ``spur_half_mean_dbc`` (power mean of the windows), ``spur_dbc`` (the larger worst tone), ``spur_windows``, ``code_swing`` (largest code change from one cycle to the next) and ``f_osc_ghz``

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Use
   * - ``--band``, ``--code``, ``--gainmul``
     - none
     - track-mode presets, needed by ``step``; ``loop`` starts from them in place of the cold start, with the first ``div`` edge ``--late-steps`` beyond the set point, and says so
   * - ``--cycles``
     - 63
     - reference cycles written by ``step``
   * - ``--start-hz``
     - none
     - ``step`` only: every band is scaled so that the ring runs at this frequency at the preset band and code, and ``preset_error_ppm`` gives the fitted ring's own error there
   * - ``--watchdog``
     - 4000
     - reference cycles allowed from reset release to the lock flag
   * - ``--seed``
     - 1
     - seed of the noise sources
   * - ``--windows``
     - 64
     - 16-cycle windows read by ``spur``
   * - ``--noise``
     - 1, 0 for ``step`` and ``spur``
     - device and reference noise in the event-driven run
   * - ``--csv``
     - none
     - phase noise by source (``loop``) or phase error a cycle (``step``)

Loop transfer and jitter
------------------------

Bandwidth, peaking and jitter come from the linear loop at the operating point that the event-driven run reached. The filter is measured from the Verilated logic itself: a second instance is started in track mode with the trimmed multiplier and given words of known error, and its codes give the two proportional taps, the integral gain and the cycles from a word to its code. The logic holds each proportional product for two cycles, so the two taps are equal and F(z) = Kp (1 + z^-1) / 2 + Ki / (1 - z^-1), with a zero at fref/2. ``kp_codes_per_step`` is the sum of the taps and ``kp_next_codes_per_step`` the second. The detector gain is G = K / (fref N fref tstep) raw steps a cycle for each code, with K the slope of the tuning curve at the band and code reached. The open-loop gain is G F(z) R(z) z^-(d+1) / (1 - z^-1), where F is the measured filter, d its latency and R the regulator pole averaged over a reference cycle. A step from this linear loop and a step of the event-driven run agree within 0.5 raw step in the model's tests.

Jitter is an estimate from simulated sensitivities and device noise. Each source is taken to the output through the loop's transfers and integrated from 100 kHz to 100 MHz:

.. list-table::
   :header-rows: 1

   * - Source
     - Spectrum before the loop
     - Transfer to the output
   * - Ring
     - fitted white and flicker phase noise of the ring
     - 1 / (1 + L)
   * - Rail
     - rail noise times the rail sensitivity from the tuning curve, as frequency noise
     - 1 / (1 + L)
   * - DAC
     - a code step squared over 6 a sample, first-order shaped, through the code hold and the regulator pole
     - 1 / (1 + L)
   * - TDC
     - a raw step over 12 a sample, first-order shaped by the GRO
     - L / (1 + L)
   * - Reference
     - the floor, raised by N
     - L / (1 + L)

Simulated jitter
----------------

``jitter_simulated_ps`` is the same quantity read from the event-driven run, with the fitted noise sources switched on and the RTL's own GRO and DAC quantization. After the cold start and 200 cycles in lock, the ``div`` edges of 32768 reference cycles are taken against their own least-squares line. Their time error is turned into a spectrum (Hann windows of 8192 cycles, half overlapped), and the bins from 100 kHz to 100 MHz are summed, each weighted by its share of the band, so a tone counts in full. The reference edges of the run are ideal and the reference noise enters at the gate, as the floor does in the linear loop. Both figures are times, so neither depends on how the carrier is scaled, and each is taken at the N of its run. The jitter row reads ``jitter_ps`` at N = 14 (3.5 GHz).

The two figures carry the same sources but treat quantization differently. The linear estimate takes GRO and DAC quantization as white, first-order shaped noise and the DAC as its mean slope over 32 codes. The event-driven run carries the logic's codes one by one and the DAC table value of each code. ``div`` samples the output once a reference cycle, so ring noise above fref/2 folds into the simulated band. That fold is not separated out, but it is bounded by the agreement below. The window opens settled: over the four quarters of the 32768 cycles the mean time error moved by at most 0.03 ps in the runs with the table as fitted.

The table gives both figures on the fit that the model bench wrote from transistor block runs at tt (``rovic_model loop --fit FIT --n N``, seed 1). Two copies of that fit differ only in ``dac_vset_v``: in one the table is replaced by a fifth-order polynomial fitted through it, in the other codes 441 to 599 are replaced by readings of the DAC schematic 8 ns after each code step (see Design failures). Neither copy is committed.

.. list-table::
   :header-rows: 1

   * - DAC table
     - N
     - Code in lock
     - ``jitter_ps``
     - ``jitter_simulated_ps``
   * - as fitted
     - 12
     - 510
     - 3.38
     - 20.35
   * - as fitted
     - 14
     - 572
     - 3.22
     - 3.90
   * - as fitted
     - 16
     - 584
     - 3.20
     - 5.54
   * - polynomial
     - 12
     - 491
     - 3.29
     - 3.35
   * - polynomial
     - 14
     - 554
     - 3.21
     - 3.26
   * - polynomial
     - 16
     - 567
     - 3.22
     - 3.27
   * - settled
     - 12
     - 492
     - 3.42
     - 3.48
   * - settled
     - 14
     - 555
     - 3.29
     - 3.36
   * - settled
     - 16
     - 567
     - 3.18
     - 3.22

With the polynomial table the two figures agree within 0.06 ps at every N, and they still do with one noise source removed from the fit: 1.49 against 1.49 ps at N = 14 without ring noise, 3.00 against 2.94 ps without rail noise. Without any noise the quantization alone (the same run with ``--noise 0``, read by a scratch program around the model's library, because ``loop`` gives no simulated figure for a noiseless run) gives 0.84 ps at N = 14 and 16 against 0.76 and 0.73 ps from the linear DAC and TDC lines, and its spectrum holds no bin above 0.5% of its power. A test build that feeds the regulator from the logic's unquantized control word in lock gives 0.52 and 0.58 ps for the GRO alone, against TDC lines of 0.50 and 0.48 ps. The white treatment of GRO and DAC quantization therefore holds at these operating points to within about 15% of the quantization's own share, and no TDC limit cycle appears.

With the table as fitted, the simulated figure keeps an excess of 2.2 to 2.4 ps at N = 14 and 4.5 to 4.7 ps at N = 16 (taken in quadrature) whether ring noise is on or off. It comes from single codes of the table that the delta-sigma dither visits, which the linear estimate cannot see. ``dac_step_error_lsb`` gives the largest departure of one DAC step within the codes of the simulated window from the mean step around them. It reads 20.40, 1.12 and 2.50 at N = 12, 14 and 16 with the table as fitted, and 0.02, 0.02 and 0.04 with the settled readings. A simulated figure that departs from ``jitter_ps`` while this reads well above zero points at the DAC table. At N = 12 the dither crosses code 512, whose reading is 21 LSB high, and every visit kicks the phase, so the error becomes a sawtooth near 11 MHz.

The simulated figure is the better estimate when the DAC table holds static, settled values, because it carries the logic's codes as they are. Neither figure carries the DAC's glitch after a code step.

Reference spur
--------------

The ``spur`` mode reads the oscillator's own edge times in lock the way the loop bench reads the transistor output: a line and the tones at fref and fref/2 are fitted together over 16 reference cycles, and the time-interval error amplitude a of a tone gives pi f a in dBc. The run is noiseless by default, because the transistor transient is noiseless too. A tone at fref/2 comes from anything that alternates from one cycle to the next, such as the GRO's first-order shaped quantization through the proportional path, the delta-sigma's shaped error and the ref and div path difference of the gate, which ``swap`` exchanges every cycle. Because these are noise-like, one 16-cycle window differs from the next, so both the worst window and the power mean are printed.

The model carries no supply network and no coupling from the gate or the GRO into the ring, so its spur is a lower bound of the transistor figure.

Agreement with the transistors
------------------------------

The ``loop`` bench fits the blocks at its own corner with the block runs of the ``model`` bench, with the same five tuning codes a band, the divider in mode 16 only and the DAC staircase held 8 ns after every carry of three or more bits. The noise keys of that fit file are placeholders, because the cold start runs with ``--noise 0`` and ``step`` has noise off. The band, code and GAINMUL of the transistor run are those of ``rovic_model cold --n 16`` on that file, and the bench prints the frequency error of the oscillator on transistors at that preset as ``preset_error_ppm``.

``build/model/loop_agreement --model FILE --trace FILE --start-steps 12`` compares the ``--csv`` file of ``step`` with the trace that ``loop_measure --trace`` writes, cycle by cycle from the first paired cycle of each. Both must hold the same number of cycles, one reference period apart, with no unpaired cycle inside the trace. It prints ``step_error_pct``, the largest gap as a share of the start error, with the gap in raw steps and its cycle. At tt the trace is the whole transistor run, and at ss_hot and ff_cold the behavioural settling run fitted at that corner. The transistor loop starts with the preset's residual frequency error as well as the phase error, so the row's comparison runs the model at the code where its fitted ring runs at the measured frequency of the transistor preset. The bench also prints the comparison with the model at the preset code and its ring scaled to exactly the start frequency of the run (``--start-hz``), against the whole transistor run at tt and the phase-model run at ss_hot and ff_cold, with the model's own error at the preset as ``model_preset_error_ppm``. ``preset_step_error_pct`` is the comparison with the model at the preset code and its ring unscaled, which counts the residual a second time.

Left out
--------

The model does not carry the supply or its ripple, the output buffer and divider noise, GRO stage mismatch and noise, hold loss in the GRO, the settling of the DAC references, the ladder's glitch after a code step, or the reset delay of the gate flops (edges of one kind never come within it). The strobe delay of 20 ps is assumed, not fitted. The reference spur row is read from transistors, and the model's ``spur`` mode serves to find its causes.
