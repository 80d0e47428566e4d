ROVIC datasheet
===============

ROVIC is an integer-N digital PLL for the network-on-chip clock of a switch ASIC. It multiplies a 250 MHz reference by 12, 14 or 16 to give 3.0, 3.5 or 4.0 GHz, from one 0.7 V supply, on the ASAP7 predictive FinFET models. The phase detector is a gated ring oscillator TDC whose phase is held between gates. A digital proportional-integral filter sets a 10-bit DAC through a first-order delta-sigma modulator (the four upper bits drive fifteen equal legs through a thermometer decoder, the six lower bits an R-2R ladder with inverter-switched legs, so no carry leaves a glitch), and the DAC sets the regulated rail of a three-stage ring oscillator with 16 capacitor bands.

The analog blocks are schematic subcircuits with estimated wire loads and are not laid out. Their figures come from transistor simulation of the schematic, or from the loop model fitted to it. The logic is placed and routed by the stock OpenROAD flow, and its timing, route and power figures come from the routed layout with the flow's RC extraction. Every figure below names its run and its source.

Operating and input conditions
------------------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 0.70 V, 5% either way, at the source of a supply path of 1 nH and 0.5 ohm
   * - Decoupling inside the IP
     - a bare 20 pF, and 80 pF in series with 3.9 ohm, across vdd
   * - Junction temperature
     - -40 to 125 C (a calibration carried across the range: see Start-up, after the rail rule)
   * - Reference
     - 250 MHz, 150 ps edges, 500 ohm source, phase noise floor taken as -150 dBc/Hz
   * - Reference duty at the logic clock
     - 45 to 55% (the logic's timing constraints assume it, see Logic interface)
   * - Output load
     - 20 fF fabric clock
   * - Register port and reset
     - synchronous to the reference, as given in Logic interface
   * - Corners simulated
     - tt (0.70 V, 25 C), ss_hot (0.665 V, 125 C), ff_cold (0.735 V, -40 C), with resistors and capacitors at 1.0, 1.2 and 0.8 of nominal. The logic is timed at the slow and fast libraries of the ASAP7 standard cells and its power is read at the typical library.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Width
     - Function
   * - ref_in
     - in
     - 1
     - reference clock
   * - clk_out
     - out
     - 1
     - fabric clock
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low, released synchronously, held at least 300 us after the supply is valid
   * - wr_en, wr_addr, wr_data
     - in
     - 1, 4, 8
     - register write port, synchronous to the reference. Writes are taken from the third rising reference edge after rst_n rises. A write on the first or second edge is ignored, with no flag.
   * - lock, error, error_code
     - out
     - 1, 1, 2
     - status
   * - vdd, vss
     - supply
     -
     - 0.7 V supply and ground

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Reset
     - Contents
   * - 0
     - CTRL
     - 0
     - bit 0 run, bit 1 open loop from BAND and CODE, bit 2 freeze integrator, bit 3 track (see Modes). A rise of run clears the error and starts a new sequence.
   * - 1
     - NDIV
     - 14
     - N, one of 12, 14 and 16. A write while run is set restarts the sequence. ``div_sel`` is registered and changes only while the divider is held.
   * - 2
     - BAND
     - 8
     - band for open loop and track (frequency falls as the band rises), bits 7 to 4 must be 0
   * - 3, 4
     - CODE
     - 512
     - DAC code for open loop and track, low 8 bits and high 2 bits. The low byte is held until the high byte is written, so the code changes in one step. Bits 7 to 2 of the high byte must be 0.
   * - 5
     - GAIN
     - 29
     - proportional gain, GAIN/32 codes a raw step at GAINMUL 64, applied as half in the cycle of the error and half in the next, which places a zero at fref/2. The integral gain is 1/64 of it.
   * - 6
     - SETPOINT
     - 8
     - phase set point in raw steps
   * - 7
     - LOCKWIN
     - 3
     - lock window in raw steps
   * - 8
     - GAINMUL
     - 64
     - gain multiplier for track, 64 is 1.0, 16 to 255 spans 0.25 to 3.98

Modes
-----

The mode is set by the bits of CTRL. Open loop takes precedence over track, and freeze can be combined with any closed-loop mode.

.. list-table::
   :header-rows: 1

   * - CTRL
     - Mode
     - Behaviour
   * - run clear
     - idle
     - The sequencer is idle, the divider is held in restart, the band and the DAC code follow BAND and CODE, and ``lock`` is low.
   * - run
     - run
     - The start-up sequence runs when run rises (band search, code search, gain trim, division and acquisition, see Start-up), and the loop then stays closed with ``lock`` flagged.
   * - run and open loop
     - open loop
     - The band and the DAC code are taken from BAND and CODE, the divider runs and the loop stays open. ``lock`` stays low.
   * - run and freeze
     - freeze
     - The integrator holds its value and only the proportional path acts on the code.
   * - run and track
     - track
     - Band, integrator and gain multiplier are loaded from BAND, CODE and GAINMUL, the divider is released on the next reference edge and the loop is closed at once, without the search or the trim. Presets outside their ranges end in error 1.

Error codes
-----------

``error`` is sticky until reset or a new run, and ``lock`` is never high while ``error`` is.

.. list-table::
   :header-rows: 1

   * - Code
     - Meaning
   * - 1
     - NDIV is not 12, 14 or 16 when run is set, or a track start with a BAND or CODE write out of range, a CODE outside 64 to 959, or GAINMUL below 16
   * - 2
     - the target lies outside every band (band 0 still slow at code 767, or band 15 still fast at code 256), a search started by the rail rule picks the same end band, or three searches end without lock
   * - 3
     - the gain trim reads a slope of the wrong sign, a window still saturated after its retake at half the step, or a multiplier outside 16 to 255

Start-up
--------

Reset must be held low for at least 300 us after the supply is valid, so that the DAC reference filters settle while the logic is held (the ``dac_power_up`` deck gives 185 us at tt, 265 us at ss_hot and 119 us at ff_cold for vset to come within a quarter LSB). After the release the sequencer waits 16 reference cycles, then runs with ``run`` set:

.. list-table::
   :header-rows: 1

   * - Step
     - Reference cycles
   * - Binary band search over the four band bits at mid code, each decision after a divider restart
     - 44
   * - Check of the chosen band against its slower neighbour
     - 22
   * - End band measured again at code 256 or 767, when band 0 or 15 is chosen
     - 0 or about 11
   * - Code search within 256 to 767
     - 39 to 45
   * - Neighbouring band read at the guard edge, when the code search ends in a bin next to 512
     - 0 or about 11
   * - Code search of that band's half of the window, when the read clears the guard
     - 0 or 39 to 45
   * - Gain trim, a slow and a fast window (a window saturated at the full step is taken again at half the step)
     - 36, or about 52 with the retake
   * - Division and release
     - 10
   * - Acquisition and the 32-cycle lock count
     - 40 to 72

That is 213 to 299 reference cycles (0.85 to 1.20 us) from the release to the lock flag in the model's cold starts (``rovic_model cold``) on the three fits of the logic bench at N = 12, 14 and 16, within the 300 planned. The longest are the starts that move to a neighbouring band.

The sequencer keeps the start code out of the two 32-code bins next to 512. The guard was placed when the DAC's step from 511 to 512 carried a glitch ten times larger in area than any other step. The segmented DAC leaves at most 1.3 LSB ns at any carry (``dac_glitch`` rows), and the guard stays as it was. If the code search ends in the bin below 512, the slower band is read at code 544, and if it ends in the bin above, the faster band is read at code 480. Band 0 and 15 have one neighbour only and always move inward. When the read places the target beyond the guard, that band's half of the window is searched and the trim runs there. The first band and bin are kept when the read does not clear the guard, or when the second search ends in a bin at either end of the window, so a target that no neighbour can move lands where it did before.

With run and track set, the logic loads band, integrator and gain multiplier from BAND, CODE and GAINMUL, releases the divider on the next reference edge and closes the loop at once. The closed-loop transistor bench starts this way.

The code is loaded one reference cycle after the TDC word is sampled, because the half-cycle path from the falling-edge word register could not close at the slow corner. ``lock`` rises after 32 consecutive errors within LOCKWIN of the set point and falls after 4 consecutive errors beyond four times LOCKWIN, after which the loop acquires again. A gate that is still open at the falling edge counts as a late error of 64 raw steps, so a stopped oscillator drops ``lock`` within a few cycles. An integrator held above code 959 or below 64 for 8 cycles in acquisition or lock starts the band search again.

A calibration does not hold across the whole junction range at every corner. At the slow process, 0.665 V and N = 16, a band chosen at -40 C runs out of code before the junction reaches 125 C, so lock falls and the band search runs again, with clk_out at the search bands' frequencies until lock is flagged.

Logic interface
---------------

The logic (``rovic_logic``) is clocked by the buffered reference on both edges. The TDC word is taken by a register on the falling edge, and every other register, the output registers among them, on the rising edge. The constraints below are those of the logic's SDC, which the flow bench signs at the slow and fast libraries. Every path carries a derate of 5% (1.05 late, 0.95 early). Times are from the rising edge of the reference at the logic's clock pin.

.. list-table::
   :header-rows: 1
   :widths: 16 8 7 19 16 34

   * - Port
     - Direction
     - Width
     - Other side
     - Edge
     - Timing window
   * - clk
     - in
     - 1
     - refbuf (``ref``)
     - both
     - 4 ns period with the high phase drawn at 2.2 ns (55%), so the half cycle from the falling edge to the rising edge gets the 1.8 ns low phase of a 45% duty. 20 ps uncertainty and 20 ps transition, clock propagated through the routed tree.
   * - rst_n
     - in
     - 1
     - host
     - asynchronous, released through two rising-edge flops
     - false path
   * - wr_en, wr_addr, wr_data
     - in
     - 1, 4, 8
     - host register port
     - rising, captured
     - valid 1.6 ns after the edge (maximum input delay) and held until 0.1 ns after it (minimum input delay), driven by a BUFx2_ASAP7_75t_R
   * - tdc_phase, tdc_count
     - in
     - 7, 4
     - gro_tdc (``p0`` to ``p6``, ``c0`` to ``c3``)
     - falling, captured
     - A virtual clock ``strobe`` rises 0.65 ns after the reference edge, because in lock a gate is at most 11 raw steps of 40 ps wide, ``en`` falls within 0.5 ns of the edge and the strobe follows 0.15 ns later. The word is valid 0.55 ns after the strobe (maximum input delay). That is 0.15 ns for the word's pins to cross mid-rail (0.13 ns at ss_hot), plus 0.4 ns that stands for the earlier falling edge of a 45% duty. Minimum input delay 0.1 ns.
   * - tdc_sign
     - in
     - 1
     - gro_gate (``sign``)
     - falling, captured
     - as the word
   * - tdc_open
     - in
     - 1
     - gro_gate (``strobe``, inverted)
     - falling, captured
     - as the word. A gate that closes later than the window is flagged by ``tdc_open``.
   * - dac_code
     - out
     - 10
     - dac (``d0`` to ``d9``)
     - rising, launched
     - at the pins within 0.7 ns of the edge (maximum output delay 3.3 ns), minimum output delay 0, 2 fF load. The loop model loads the code at the edge, and 0.7 ns costs 2.5 degrees of phase at a 10 MHz bandwidth.
   * - band
     - out
     - 4
     - ring (``b0`` to ``b3``)
     - rising, launched
     - within 3 ns of the edge, ahead of the next gate (maximum output delay 1.0 ns), minimum 0, 2 fF
   * - div_sel
     - out
     - 2
     - divider (``s0``, ``s1``)
     - rising, launched
     - as band
   * - div_restart
     - out
     - 1
     - divider and outbuf (``restart``)
     - rising, launched
     - as band
   * - tdc_swap
     - out
     - 1
     - gro_gate (``swap``)
     - rising, launched
     - as band
   * - lock, error, error_code
     - out
     - 1, 1, 2
     - host status
     - rising, launched
     - within 2 ns of the edge (maximum output delay 2.0 ns), minimum 0, 5 fF

The word is decoded ahead of its falling-edge register. The phase error, the difference to the previous word less the set point, is formed in the half cycle that follows and taken by the filter and the lock detector at the rising edge. The filter and the modulator then have a whole cycle to the code register, so the code follows the word one reference cycle after it is sampled (see Start-up). The half-cycle paths all start at the falling-edge word register.

Specification rows
------------------

The table gives every row of the specification and its two goals. A row is judged at tt, ss_hot and ff_cold unless the specification names one corner, and a row judged at one corner leaves the other two columns empty. The margin is the distance from the worst figure to the nearest limit, negative where the limit is missed. The source is the schematic (transistor simulation of the schematic subcircuits with estimated wire loads), the model (the C++ loop model around the Verilated logic, fitted by the ``model`` bench to transistor runs of the blocks at the same corner), the RTL, or the routed logic (the placed and routed standard cells with the flow's RC extraction).

Each figure comes from ``signoff sim -j 1 signoff/rovic.toml BENCH --corner C``, one bench at one corner, on the commit in the run column. The ``loop``, ``model`` and ``logic`` benches ran on commit 541894f (the ``loop`` bench printed the model_agreement figure then as ``matched_step_error_pct``, renamed since without change). The ``dco`` bench ran on commit e636710, the first with the present band bank (all three corners in one call of ``signoff sim -j 1 signoff/rovic.toml dco``), and the ``tdc`` bench and the block decks on commit c3b52da, whose circuits are unchanged since. The ``loop`` and ``model`` figures were made with the earlier band bank of 2.3 fF units and have not been run again with the present one. The full run of ``.ci/run`` on a clean clone of commit c0bbec7, whose circuits, benches, logic and model are those of commit 899e0fa, gave the same figures. It was made before the flow bench was added. The flow rows come from ``signoff sim -j 1 signoff/rovic.toml flow`` on commit 899e0fa, whose circuits, logic and flow are those of this datasheet. The flow bench runs once and prints the worst of the slow and fast libraries, which the table gives in the tt column.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 10 12 11 10 11 8

   * - Row
     - tt
     - ss_hot
     - ff_cold
     - Limit
     - Margin
     - Source
     - Run
     - Met
   * - range_low
     - 1.37 GHz
     - 1.11 GHz
     - 1.92 GHz
     - at most 3.0 GHz
     - +1.08 GHz
     - schematic
     - ``dco``, e636710
     - met
   * - range_high
     - 6.65 GHz
     - 5.57 GHz
     - 7.95 GHz
     - at least 4.0 GHz
     - +1.57 GHz
     - schematic
     - ``dco``, e636710
     - met
   * - band_overlap
     - 869 MHz
     - 523 MHz
     - 1316 MHz
     - at least 1 MHz
     - +522 MHz
     - schematic
     - ``dco``, e636710
     - met
   * - dac_monotonic
     - 0.73 LSB
     - 0.22 LSB
     - 0.80 LSB
     - at least 0.1 LSB
     - +0.12 LSB
     - schematic, worst of 3 seeds
     - ``dco``, e636710
     - met
   * - periodic_jitter
     - 0.72 ps
     - 1.85 ps
     - 0.45 ps
     - at most 4 ps
     - +2.15 ps
     - schematic
     - ``dco``, e636710
     - met
   * - tdc_running_sum
     - 4.07 steps
     - 10.3 steps
     - 3.92 steps
     - at most 1.5 raw steps
     - -8.8 steps
     - schematic, worst of 3 seeds
     - ``tdc``, c3b52da
     - not met
   * - bandwidth
     - 5.39 MHz
     - 9.75 MHz
     - 5.44 MHz
     - 5 to 10 MHz
     - +0.25 MHz
     - model
     - ``model``, 541894f
     - met
   * - peaking
     - 1.27 dB
     - 1.25 dB
     - 1.24 dB
     - at most 2 dB
     - +0.73 dB
     - model
     - ``model``, 541894f
     - met
   * - lock_time
     - 1.04 us
     - 0.95 us
     - 1.10 us
     - at most 1.5 us
     - +0.40 us
     - model
     - ``model``, 541894f
     - met
   * - jitter
     - 3.11 ps
     - 4.20 ps
     - 2.59 ps
     - at most 5 ps
     - +0.80 ps
     - model
     - ``model``, 541894f
     - met
   * - divider_modes
     - 0 cycles
     - 0 cycles
     - 0 cycles
     - 0
     - 0 cycles
     - model on schematic divider counts
     - ``model``, 541894f
     - met
   * - lock_typical
     - 197.4 ns
     -
     -
     - at most 300 ns
     - +102.6 ns
     - schematic, whole closed loop
     - ``loop``, 541894f
     - met
   * - lock_settle
     - 69.4 ns
     - 72.7 ns
     - 65.0 ns
     - at most 300 ns
     - +227.3 ns
     - schematic
     - ``.ci/run`` on 7b70cc1
     - met
   * - lock_count
     - 0 cycles
     - 0 cycles
     - 0 cycles
     - 0
     - 0 cycles
     - schematic (phase-model run at ss_hot and ff_cold)
     - ``.ci/run`` on 7b70cc1
     - met
   * - lock_sign
     - 1
     - 1
     - 1
     - at least 1
     - 0
     - schematic (phase-model run at ss_hot and ff_cold)
     - ``.ci/run`` on 7b70cc1
     - met
   * - model_agreement
     - 12.2%
     - 9.7%
     - 16.1%
     - at most 20%
     - +3.9%
     - model against schematic
     - ``loop``, 541894f
     - met
   * - ref_spur
     - -55.1 dBc
     - -50.8 dBc
     - -46.6 dBc
     - at most -35 dBc
     - +11.6 dB
     - schematic (phase-model run at ss_hot and ff_cold)
     - ``.ci/run`` on 7b70cc1
     - met
   * - power_analog
     - 1.56 mW
     -
     -
     - at most 32 mW
     - +30.44 mW
     - schematic, locked at 4.0 GHz
     - ``loop``, 541894f
     - met
   * - power_analog_stretch
     - 1.56 mW
     -
     -
     - at most 16 mW (stretch)
     - +14.44 mW
     - schematic, locked at 4.0 GHz
     - ``loop``, 541894f
     - met
   * - logic_bench
     - 0 checks
     -
     -
     - 0
     - 0 checks
     - RTL, Verilated around the model
     - ``logic``, 541894f
     - met
   * - logic_reset
     - 0 outputs
     -
     -
     - 0
     - 0 outputs
     - RTL, Icarus
     - ``logic``, 541894f
     - met
   * - logic_setup
     - +0.2343 ns
     -
     -
     - at least 0 ns
     - +0.2343 ns
     - routed logic
     - ``flow``, 53adf57
     - met
   * - logic_hold
     - +0.0193 ns
     -
     -
     - at least 0 ns
     - +0.0193 ns
     - routed logic
     - ``flow``, 53adf57
     - met
   * - logic_routed
     - 0 violations
     -
     -
     - 0
     - 0 violations
     - routed logic
     - ``flow``, 53adf57
     - met
   * - power_logic
     - 0.830 mW
     -
     -
     - at most 32 mW
     - +31.2 mW
     - routed logic, typical library
     - ``flow``, 53adf57
     - met
   * - goal power_total_mw (power_analog + power_logic)
     - 2.39 mW
     -
     -
     - at most 32 mW
     - +29.6 mW
     - schematic and routed logic
     - ``loop``, 541894f, and ``flow``, 53adf57
     - met
   * - goal power_stretch_margin_mw (16 - power_total_mw)
     - 13.61 mW
     -
     -
     - none (positive within the 16 mW stretch)
     - 13.61 mW inside the stretch
     - schematic and routed logic
     - ``loop``, 541894f, and ``flow``, 53adf57
     - met

Notes on the rows:

* lock_typical is the logic's lock flag in the whole closed loop on the schematic, started in track mode at N = 16 with div 12 raw steps late and vdd fed through 1 nH and 0.5 ohm. Every loop deck runs under the same error control as the other decks (``chgtol`` at ten-thirds of the header's, ``trtol`` 7, which ngspice would otherwise lower to 1 for the cosimulated logic) with a step ceiling of 200 steps a ring cycle.
* At ss_hot and ff_cold the whole transistor loop takes over 30 minutes a corner, and the specification's two runs stand in its place, side by side. The settling run stands in the ring, output buffer and divider by a phase model fitted at the corner, with the reference buffer, gate, GRO, DAC, regulator and decoupling on the schematic; it starts 12 raw steps late, runs to 200 ns and gives lock_settle and model_agreement. Its ring's frequency follows the rail with the slope of two transistor oscillator runs around the preset code and draws the mean rail current of the transistor ring and buffer, and its divider's output is a sine of the divided phase 3% short of the rails, steepened by tanh to an edge of about 30 ps, because a sharp edge from a digital bridge into the transistor gate stops the transient. The run in lock has every block on the schematic, starts at the preset code with div 3 raw steps late, inside the 3-step settling window, and runs 32 reference cycles to 133 ns; it gives lock_count, lock_sign and ref_spur over its last 16 cycles, which the measurement takes only after the run has settled. The settling run's own lock flag, spur, count and sign are printed as ``loop.settling_run_*`` and judge no row.
* lock_settle is the settling within 3 raw steps, held to the end of the run, from the same start.
* lock_count is the count of oscillator cycles over 10 reference cycles in lock, less 10 N, over the last 16 cycles of the run.
* ref_spur is the larger of the tones at fref and fref/2 over the last 16 cycles.
* model_agreement compares the model's response with the run that gives lock_settle, cycle by cycle, as a share of the 12-raw-step start. The model starts where that run starts: its fitted ring is scaled to the measured start frequency of that run at the preset code, and its divider is as many raw steps late as that run's first measured phase error. The model's own error at the preset, which the scaling takes out, is printed beside it (``loop.model_preset_error_ppm``), with the earlier comparisons from the nominal 12-step start at the matched whole code (``loop.matched_code_step_error_pct``) and at the preset code unscaled (``loop.preset_step_error_pct``).
* bandwidth is the value nearest a limit over N = 12, 14 and 16 at 0.85, 1 and 1.15 of the trimmed gain, and peaking the worst over N and the same trim tolerance. lock_time is the worst over N from reset release to the lock flag.
* jitter is integrated from 100 kHz to 100 MHz at 3.5 GHz, an estimate from simulated sensitivities and device noise. The ring's phase noise is its largest share (2.73 ps at tt, 3.85 ps at ss_hot). The reference is taken to have a phase noise floor of -150 dBc/Hz, which the model states as an input condition. Its DAC term takes the code gain from the measured DAC table and the dither as a uniform one-LSB quantizer, so it leaves out the spread of the measured steps around the locked code, which the model bench prints as ``model.dac_step_spread_lsb`` (the largest departure of a step from the mean LSB within 8 codes of the cold start's code at N = 14), and the glitch area of each code step, which the dac_glitch rows hold under 2 LSB ns. The model's lock and step runs use the measured table, steps included.
* The tuning range at code 64 of the slowest band and code 960 of the fastest is 1.37 to 6.65 GHz at tt, 1.11 to 5.57 GHz at ss_hot and 1.92 to 7.95 GHz at ff_cold. periodic_jitter is for 10 mV at 100 MHz on vdd, worst of 3.0, 3.5 and 4.0 GHz.
* logic_setup and logic_hold are the worst slacks over every endpoint of the routed logic, asynchronous checks included, at the slow and fast libraries with the 5% derate. Layout of the logic gives each corner.

The project's own rows are all from the schematic. The ``dco`` rows come from ``signoff sim -j 1 signoff/rovic.toml dco`` and the ``ring_bands`` rows from ``signoff sim -j 3 signoff/rovic.toml ring_bands``, both on commit e636710, and the ``tdc`` bench and the block decks from commit c3b52da, where the full run of commit c0bbec7 gave the same figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - bank_low
     - ``dco.f_band15_code256_ghz``
     - 1.61 GHz
     - 1.25 GHz
     - 2.28 GHz
     - at most 3.0 GHz
   * - bank_high
     - ``dco.f_band0_code767_ghz``
     - 6.29 GHz
     - 5.30 GHz
     - 7.52 GHz
     - at least 4.6 GHz
   * - locked_rail_sensitivity
     - ``dco.kf_max_per_v``
     - 2.36
     - 2.13
     - 2.53
     - at most 3.0 /V
   * - supply_pin_ripple
     - ``dco.supply_pp_mv``
     - 0.90 mV
     -
     -
     - at most 8 mV
   * - buffer_park_current
     - ``dco.park_current_ua``
     - 0.15 uA
     - 1.88 uA
     - 0.01 uA
     - at most 10 uA
   * - buffer_park_level
     - ``dco.park_clk_div_v``
     - 0.699 V
     - 0.664 V
     - 0.734 V
     - at least 0.6 V
   * - buffer_ripple_delay
     - ``dco.buffer_delay_pp_ps``
     - 0.24 ps
     - 0.34 ps
     - 0.18 ps
     - at most 0.5 ps
   * - buffer_duty
     - ``dco.duty_4p0``
     - 0.505
     - 0.507
     - 0.505
     - 0.45 to 0.55
   * - gate_swap
     - ``gate.width_shortfall_ps``
     - -4.9 ps
     - -7.5 ps
     - -3.3 ps
     - at most 25 ps
   * - dac_polarity
     - ``dac.span_mv``
     - 249.9 mV
     - 236.9 mV
     - 262.4 mV
     - at least 200 mV
   * - dac_major_carry
     - ``dac.carry_step_lsb``
     - 0.89 LSB
     - 0.83 LSB
     - 0.90 LSB
     - at least 0.1 LSB
   * - dac_reference_vh, dac_reference_vl
     - ``dac_zout`` up to 250 MHz
     - 0.33, 0.34 ohm
     - 1.43, 1.03 ohm
     - 0.16, 0.20 ohm
     - at most 2 ohm
   * - dac_noise
     - ``dac_noise.dac_noise_nv``
     - 4.71
     - 6.31
     - 3.67
     - at most 4 nV/rtHz, not met
   * - dac_power_up
     - ``dac_power_up.settle_us``
     - 185 us
     - 265 us
     - 119 us
     - at most 300 us
   * - regulator_bandwidth
     - ``regulator_ac.reg_bw_mhz``
     - 297 MHz
     - 96 MHz
     - 707 MHz
     - at least 60 MHz
   * - regulator_phase_margin
     - ``regulator_ac.reg_pm_deg``
     - 79.9
     - 88.5
     - 71.5
     - at least 60 degrees
   * - regulator_dropout
     - ``regulator_ac.dropout_error_mv``
     - 0.30 mV
     - 1.35 mV
     - -0.21 mV
     - at most 5 mV
   * - regulator_noise
     - ``regulator_noise.reg_noise_nv``
     - 2.59
     - 3.84
     - 1.85
     - at most 5 nV/rtHz
   * - regulator_ripple
     - ``regulator_ripple.ripple_vreg_mv``
     - 0.050 mV
     - 0.096 mV
     - 0.037 mV
     - at most 0.25 mV
   * - tdc_raw_step
     - ``tdc.raw_step_ps``
     - 25.7 ps
     - 34.3 ps
     - 20.2 ps
     - 18 to 40 ps
   * - tdc_misread
     - ``tdc.misread_words``
     - 1
     - 1
     - 0
     - 0, not met
   * - gate_word_delay
     - ``gate_close.word_delay_ps``
     - 156 ps
     - 199 ps
     - 125 ps
     - at most 1000 ps
   * - refbuf_duty
     - ``refbuf.duty_pct``
     - 50.0%
     - 49.9%
     - 50.0%
     - 45 to 55%
   * - gro_hold_errors
     - ``gro_hold.hold_errors``
     - 0
     - 0
     - 0
     - 0
   * - gro_hold_errors_hot
     - the same at 125 C, 0.735 V
     - 0
     - 0
     - 0
     - 0
   * - gro_hold_cover
     - ``gro_hold.count_steps``
     - 3
     - 3
     - 3
     - at least 3
   * - gro_hold_loss
     - ``gro_hold_loss.hold_loss_steps``
     - 0.0101
     - 0.0283
     - 0.0044
     - at most 0.005 raw step, not met
   * - gro_hold_loss_hot
     - the same at 125 C, 0.735 V
     - 0.0328
     - 0.0326
     - 0.0197
     - at most 0.005 raw step, not met
   * - gro_fixed_term
     - ``gro_fixed.fixed_term_steps``
     - 0.0888
     - 0.0777
     - 0.0444
     - at most 0.005 raw step a gate, not met
   * - band_monotonic
     - ``ring_bands.band_step_min_pct``
     - 4.43%
     - 4.75%
     - 3.94%
     - at least 1%
   * - bank_low_hot
     - ``ring_bands.f_band15_code256_ghz`` at 125 C
     - 1.87 GHz
     - 1.25 GHz
     - 2.80 GHz
     - at most 3.0 GHz
   * - bank_high_cold
     - ``ring_bands.f_band0_code767_ghz`` at -40 C
     - 6.15 GHz
     - 4.88 GHz
     - 7.57 GHz
     - at least 4.6 GHz

Layout of the logic
-------------------

The logic is taken through the stock OpenROAD flow on its ASAP7 platform, from synthesis through detailed routing to the final report, in one call of the flow by the flow bench. Synthesis is made with Yosys at the slow corner. Yosys's own adders are used in place of the kit's full-adder cells, because those cells made every sum a ripple chain, which missed the slow corner on the path from the error register to the DAC code. The core is drawn at 40% utilization and placed at a density of 0.65, with every cell padded by two sites a side in global placement and one in detailed placement. Signals are routed on M2 to M5, and the global router counts 40% of the M2 tracks against 75% on the other layers, so that long horizontal wires take M4 and M2 is left to pin access. The flow works with the slow, fast and typical libraries together. Synthesis uses the slow one, hold repair is set by the fast one, and the power report is read at the typical one. Setup and hold are repaired to margins of 30 ps and 20 ps, so that the single-corner sign-off timing still closes. The flow runs on a fixed 8 threads with a fixed seed, so that every machine routes the same layout.

Sign-off timing is run on the routed database by a separate OpenROAD session for each library corner, with the slow (SS) or fast (FF) RVT libraries, the logic's SDC, the clock propagated through the routed tree and the parasitics of the flow's RC extraction (SPEF). The SDC's 5% derate applies to every path. Besides the worst setup and hold slack over every endpoint, the session prints the slack of the half cycle from the falling-edge word register to the rising edge, the slack of the TDC word into its falling-edge register, and the spread of the DAC code's arrival at its pins, which sets the width of a glitch when several code bits change at once.

Every figure below is from the routed logic with the flow's RC extraction, made by ``signoff sim -j 1 signoff/rovic.toml flow`` on commit 53adf57.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow library
     - Fast library
   * - Worst setup slack, every endpoint
     - +0.2343 ns
     - +0.5249 ns
   * - Worst hold slack, every endpoint
     - +0.0500 ns
     - +0.0193 ns
   * - Half cycle, falling-edge word register to the rising edge
     - +0.2343 ns
     - +1.0443 ns
   * - TDC word into the falling-edge register
     - +0.4230 ns
     - +0.7211 ns
   * - Spread of the DAC code's arrival at its pins
     - 0.0560 ns
     - 0.0255 ns

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Detailed-route violations
     - 0
   * - Nets with antenna violations after routing
     - 0
   * - Standard-cell area
     - 893.1 um2 (7665 instances)
   * - Core area
     - 2111.8 um2 (die 2508.7 um2), 42.3% utilization
   * - Power at the typical library, 250 MHz
     - 0.830 mW (see Power)

The worst setup path at the slow library is the half cycle from the word register (``decoder.word[0]``) to the lock detector's flag, and at the fast library the DAC code's output (``dac_code[2]``). The worst hold path at the slow library is the register port (``wr_addr[1]`` into ``code_preset[7]``), and at the fast library the sequencer's quotient register feeding itself (``sequencer.quotient[0]``). The sessions report no violation of maximum slew, capacitance or fanout. The flow's setup check reports one input without an input delay, which is ``rst_n``, whose paths are false.

The detailed router left 1272 violations after its first iteration, 63 after its second, 28 after its third and none after its fourth, over 22 353 um of wire and 63 138 vias. The global router found no antenna diode cell in the platform's LEF, so an antenna violation could not have been repaired with a diode, and the check after detailed routing found none. The flow took 23 minutes and 40 CPU-minutes on its 8 threads, of which the detailed router took 11.7 minutes and 24.0 CPU-minutes, and the whole bench 23.3 minutes. Other simulations shared the 8 cores during that run, at a load between 8 and 20. The core is 423 um2 larger than that of commit 899e0fa at 50% utilization, which is 0.6% of the IP's estimated area. The longer clock wires of the larger core raise the logic's power from 0.794 mW to 0.830 mW, of which 0.032 mW is in the clock tree. The trial runs that chose this configuration are given in Design failures, "Detailed routing took four iterations at every density".

The picture ``doc/logic_layout.png`` is drawn from the final GDS of the flow bench on commit 53adf57 by ``doc/plots/logic_layout.py`` with KLayout. It keeps the layer names of the platform's layer list and draws each metal from M1 to M7 in its own colour over the cell outlines. Signals end at M5, and M6 carries only the power grid.

No LVS of the routed logic is run, because the flow's ``make lvs`` fails as installed. No DRC is run beyond the detailed router's own check, whose count is the route violation figure above. The logic's power is taken at the flow's default switching activity (see Known limitations).

The flow bench carries its own planted fault, ``code_output_edge``. It takes the DAC code's output delay from the falling edge of the reference, although the code register launches on the rising edge, so the code is required 1.1 ns before its own launch and the setup slack falls far below zero. The faults check plants it in a copy of the project and requires logic_setup to fail, as described in Planted faults.

Margins
-------

The margin of a row is the distance from its worst figure to the nearest limit, negative where the limit is missed. It is given with single wire loads (0.15 fF on every internal net), with doubled loads, and at the worst of the five corner crossings (ss at -40 C, ff at 125 C with 0.665 V and with 0.735 V, and ss and ff with the resistors and capacitors at the other end of their spread). The analog figures come from the schematic, and the model rows from the model fitted to it. The single-load figures are from the full sign-off run of commit 46002d3, with the ``tdc`` bench from ``signoff sim`` on commit 96d2fab and the ``ring_bands`` bench on commit 4da9d74. The doubled figures are from ``signoff run signoff/rovic.toml -D wire=double`` on commit 96d2fab and ``ring_bands`` on 4da9d74. The crossing figures are from the ``make crossings`` runs, in which the ``loop`` bench was not run and the ``model`` bench stopped before its bandwidth, peaking and lock-time rows. The flow rows have no wire-load or corner dependence, because the routed logic is timed at the library's own corners. Their margins, in the single-load column, are from the routed logic with the flow's RC extraction (``flow`` bench on commit 899e0fa). The documents Wire loads, Corner crossings and Mismatch sweeps give every analog figure and the cause of each miss. These margins were taken before the band unit grew from 2.3 to 3.0 fF (commit e636710), so the rows of the ``dco`` and ``ring_bands`` benches give the earlier bank. The present figures of those rows are in the tables above.

.. list-table::
   :header-rows: 1

   * - Row
     - Single loads
     - Doubled loads
     - Worst crossing
   * - range_low
     - +0.732 GHz (ff_cold)
     - +0.739 GHz (ff_cold)
     - +0.0076 GHz (ff hot)
   * - range_high
     - +1.61 GHz (ss_hot)
     - +1.44 GHz (ss_hot)
     - +3.89 GHz (ff hot, 0.665 V)
   * - band_overlap
     - +636 MHz (ss_hot)
     - +638 MHz (ss_hot)
     - +1002 MHz (ff hot)
   * - dac_monotonic
     - +0.124 LSB (ss_hot)
     - +0.124 LSB (ss_hot)
     - -0.75 LSB (ss, passives 0.8)
   * - periodic_jitter
     - +2.5 ps (ss_hot)
     - +2.5 ps (ss_hot)
     - +3.02 ps (ss, passives 0.8)
   * - tdc_running_sum
     - -8.8 steps (ss_hot)
     - -16 steps (ss_hot)
     - -10.4 steps (ss, passives 0.8)
   * - bandwidth
     - +0.255 MHz (ss_hot)
     - +0.135 MHz (tt)
     - not read (model bench stopped)
   * - peaking
     - +0.729 dB (tt)
     - +0.704 dB (ss_hot)
     - not read (model bench stopped)
   * - lock_time
     - +0.396 us (ff_cold)
     - +0.344 us (ff_cold)
     - not read (model bench stopped)
   * - jitter
     - +0.798 ps (ss_hot)
     - +0.112 ps (ss_hot)
     - +1.44 ps (ff hot, 0.665 V)
   * - divider_modes
     - +0 cycles (ff_cold)
     - +0 cycles (ff_cold)
     - +0 cycles (ff hot, 0.665 V)
   * - lock_typical
     - +103 ns (tt)
     - not measured (no lock flag within the run)
     - loop not run at the crossings
   * - lock_settle
     - +227 ns (ss_hot)
     - +203 ns (tt)
     - loop not run at the crossings
   * - lock_count
     - +0 cycles (ff_cold)
     - +0 cycles (ff_cold)
     - loop not run at the crossings
   * - lock_sign
     - +0 (ff_cold)
     - +0 (ff_cold)
     - loop not run at the crossings
   * - model_agreement
     - +3.93% (ff_cold)
     - -0.24% (ff_cold)
     - loop not run at the crossings
   * - ref_spur
     - +9.79 dBc (ff_cold)
     - +3.67 dBc (ff_cold)
     - loop not run at the crossings
   * - power_analog
     - +30.4 mW (tt)
     - +30.5 mW (tt)
     - loop not run at the crossings
   * - power_analog_stretch
     - +14.4 mW (tt)
     - +14.5 mW (tt)
     - loop not run at the crossings
   * - logic_bench
     - +0 checks (tt)
     - +0 checks (tt)
     - no corners
   * - logic_reset
     - +0 outputs (tt)
     - +0 outputs (tt)
     - no corners
   * - logic_setup
     - +0.2343 ns (slow library)
     - no wire-load dependence
     - no wire-load or corner dependence (the routed logic is timed at the library's own corners)
   * - logic_hold
     - +0.0193 ns (fast library)
     - no wire-load dependence
     - no wire-load or corner dependence (the routed logic is timed at the library's own corners)
   * - logic_routed
     - +0 violations
     - no wire-load dependence
     - no wire-load or corner dependence (the routed logic is timed at the library's own corners)
   * - power_logic
     - +31.2 mW (tt)
     - no wire-load dependence
     - no wire-load or corner dependence (the routed logic is timed at the library's own corners)
   * - gate_swap
     - +28.3 ps (ff_cold)
     - +30.1 ps (ff_cold)
     - +28.3 ps (ff, passives 1.2)
   * - dac_polarity
     - +36.9 mV (ss_hot)
     - +36.9 mV (ss_hot)
     - +36.8 mV (ss, passives 0.8)
   * - dac_major_carry
     - +0.727 LSB (ss_hot)
     - +0.727 LSB (ss_hot)
     - +0.38 LSB (ss, passives 0.8)
   * - band_monotonic
     - +2.47% (ff_cold)
     - +2.21% (ff_cold)
     - +2.39% (ff hot)
   * - bank_low_hot
     - -0.285 GHz (ff_cold temp=125)
     - -0.276 GHz (ff_cold temp=125)
     - -0.285 GHz (ff hot)
   * - bank_low
     - +0.304 GHz (ff_cold)
     - +0.312 GHz (ff_cold)
     - -0.291 GHz (ff hot)
   * - bank_high
     - +0.743 GHz (ss_hot)
     - +0.577 GHz (ss_hot)
     - +2.93 GHz (ss, passives 0.8)
   * - locked_rail_sensitivity
     - +0.417 1/V (ff_cold)
     - +0.413 1/V (ff_cold)
     - +0.564 1/V (ss, passives 0.8)
   * - supply_pin_ripple
     - +7.1 mV (tt)
     - +7.09 mV (tt)
     - +6.77 mV (ff hot)
   * - buffer_park_current
     - +8.12 uA (ss_hot)
     - +8.12 uA (ss_hot)
     - +6.01 uA (ff hot)
   * - buffer_park_level
     - +0.0641 V (ss_hot)
     - +0.0641 V (ss_hot)
     - +0.0637 V (ff hot, 0.665 V)
   * - buffer_ripple_delay
     - +0.167 ps (ss_hot)
     - +0.14 ps (ss_hot)
     - +0.079 ps (ss, passives 0.8)
   * - buffer_duty
     - +0.0434 (ss_hot)
     - +0.0432 (ss_hot)
     - +0.0398 (ff hot)
   * - tdc_misread
     - -1 words (ss_hot)
     - -6 words (tt)
     - -3 words (ss, passives 0.8)
   * - tdc_raw_step
     - +2.19 ps (ff_cold)
     - +1.68 ps (ss_hot)
     - +2.19 ps (ff, passives 1.2)
   * - gate_word_delay
     - +801 ps (ss_hot)
     - +729 ps (ss_hot)
     - +786 ps (ss cold)
   * - refbuf_duty
     - +4.95% (ss_hot)
     - +4.95% (ss_hot)
     - +4.97% (ss, passives 0.8)
   * - regulator_bandwidth
     - +35.7 MHz (ss_hot)
     - +35.7 MHz (ss_hot)
     - +78 MHz (ss, passives 0.8)
   * - regulator_phase_margin
     - +11.5 deg (ff_cold)
     - +11.5 deg (ff_cold)
     - +12.8 deg (ff, passives 1.2)
   * - regulator_dropout
     - +3.65 mV (ss_hot)
     - +3.65 mV (ss_hot)
     - +4.21 mV (ss cold)
   * - regulator_noise
     - +1.16 nV/rtHz (ss_hot)
     - +1.16 nV/rtHz (ss_hot)
     - +1.57 nV/rtHz (ss, passives 0.8)
   * - regulator_ripple
     - +0.154 mV (ss_hot)
     - +0.154 mV (ss_hot)
     - +0.114 mV (ss, passives 0.8)
   * - dac_reference_vh
     - +0.573 ohm (ss_hot)
     - +0.57 ohm (ss_hot)
     - +0.935 ohm (ss, passives 0.8)
   * - dac_reference_vl
     - +0.967 ohm (ss_hot)
     - +0.963 ohm (ss_hot)
     - -0.0539 ohm (ss, passives 0.8)
   * - dac_noise
     - -2.31 nV/rtHz (ss_hot)
     - -2.31 nV/rtHz (ss_hot)
     - -1.59 nV/rtHz (ss, passives 0.8)
   * - dac_power_up
     - +35.5 us (ss_hot)
     - +35.5 us (ss_hot; the ff_cold deck stopped)
     - +32.4 us (ff, passives 1.2)
   * - gro_hold_errors
     - +0 words (every corner)
     - +0 words (every corner)
     - +0 words (ff hot, 0.665 V)
   * - gro_hold_errors_hot
     - +0 words (ff_cold temp=125 vdd=0.735)
     - +0 words (ff_cold temp=125 vdd=0.735)
     - +0 words (ff hot, 0.665 V)
   * - gro_hold_cover
     - +0 gates (every corner)
     - +0 gates (every corner)
     - +0 gates (ff hot, 0.665 V)
   * - gro_hold_loss
     - -0.0233 raw steps (ss_hot)
     - -0.0225 raw steps (ss_hot)
     - -0.0334 raw steps (ss, passives 0.8)
   * - gro_hold_loss_hot
     - -0.0278 raw steps (tt temp=125 vdd=0.735)
     - -0.0389 raw steps (tt temp=125 vdd=0.735)
     - -0.0293 raw steps (ss, passives 0.8)
   * - gro_fixed_term
     - -0.0838 raw steps (tt)
     - not run
     - not run


Power
-----

The specification states power at the typical corner and 4.0 GHz, at most 32 mW in all and 16 mW as a stretch. The analog blocks draw 1.56 mW from the supply at tt locked at 4.0 GHz, 1.22 mW at ss_hot and 2.15 mW at ff_cold (``loop`` bench on commit 541894f, schematic).

The split by block comes from the ``power_blocks`` deck as given in the document Power by block. The deck runs the blocks open loop at tt in band 5 at code 575 with N = 16 (4.0022 GHz), each block's supply fed through its own zero-volt source, and the figures are from the schematic, printed by ``signoff sim -j 1 benches/sweeps.toml power_blocks --corner tt`` on commit 92a9d9a. The rail current of the ring and of the output buffer's squarer is counted at 0.7 V, because the regulator's pass device draws it from the supply, so the regulator row keeps only its bias, amplifier and bleed.

.. list-table::
   :header-rows: 1

   * - Block
     - Power at tt
     - Operating point
     - Source and run
   * - refbuf
     - 0.000506 mW
     - open loop, 4.0 GHz
     - schematic, ``power_blocks``, 92a9d9a
   * - gro_gate
     - 0.00238 mW
     - open loop, gates about 300 ps wide (about 206 ps in lock), so an upper estimate
     - the same
   * - gro_tdc
     - 0.00678 mW
     - the same, an upper estimate
     - the same
   * - dac
     - 0.979 mW (1.40 mA)
     - open loop, code 575
     - the same
   * - regulator, own share
     - 0.313 mW (0.447 mA)
     - open loop
     - the same
   * - ring
     - 0.129 mW (0.091 mW on the rail, 0.039 mW across the pass device)
     - open loop, band 5
     - the same
   * - outbuf
     - 0.104 mW
     - open loop, 20 fF fabric load
     - the same
   * - divider
     - 0.00526 mW
     - open loop, N = 16
     - the same
   * - Analog blocks
     - 1.540 mW
     - open loop
     - the same
   * - Analog blocks
     - 1.56 mW
     - locked at 4.0 GHz
     - schematic, ``loop`` bench, 541894f
   * - Logic at 250 MHz
     - 0.830 mW
     - typical library, the flow's default switching activity
     - routed logic, ``flow`` bench, 53adf57
   * - Total, locked analog blocks and logic
     - 2.39 mW
     - against 32 mW, and 16 mW as a stretch
     -

The DAC and the regulator take 84% of the open-loop total, most of it as standing bias in the DAC's two reference followers and the regulator's amplifier. The open-loop total lies 1.3% under the locked figure of the ``loop`` bench. The ``loop`` bench feeds vdd through 1 nH and 0.5 ohm with the decoupling, drives slower reference edges and moves the DAC code every cycle in lock, and the gap has not been split among these differences.

The logic's figure, 0.830 mW, is the total of the flow's power report at the typical library, converted by the bench from watts to mW (``flow`` bench on commit 53adf57, routed logic with the flow's RC extraction). Of it, 0.134 mW is in the flops, 0.540 mW in the combinational cells and 0.156 mW in the clock tree, and 0.9 uW is leakage. The bench declares the figure as printed (``as_printed``), because the sign-off doubts a figure so far under the 32 mW limit, and refused it as a unit error in the first run. The total of 2.39 mW lies 29.61 mW inside the limit and 13.61 mW inside the stretch. The logic's figure is taken at the flow's default switching activity (see Known limitations).

Area
----

No analog block is laid out, so the analog area is an estimate from the device counts of the schematic subcircuits (commit d0b2afd, whose circuits are those of this datasheet), as given in the Area report. The logic's area is that of the routed layout from the flow bench on commit 53adf57. The Area report reads the logic's area from the same run.

.. list-table::
   :header-rows: 1

   * - Block
     - Estimated area (um2)
     - Source
   * - refbuf
     - 0.131
     - Area report, schematic device counts
   * - gro_gate
     - 1.99
     - the same
   * - gro_tdc
     - 167
     - the same
   * - dac
     - 49 673
     - the same
   * - regulator
     - 8 292
     - the same
   * - ring
     - 30
     - the same
   * - outbuf
     - 13.2
     - the same
   * - divider
     - 1.15
     - the same
   * - decap
     - 15 000
     - the same
   * - analog blocks
     - 73 179
     - the same
   * - logic, core area
     - 2 112
     - routed logic, flow bench (standard cells 893.1 um2)
   * - total
     - 75 291
     -

The on-chip capacitance is 477.2 pF, and its MOS capacitors take 98% of the estimated analog area. The DAC holds 322 pF (120 pF of reference filters, two 100 pF reference capacitors and 2 pF of rung filter), the regulator 55 pF and the supply decoupling 100 pF. The estimate rests on these densities:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Figure
   * - Transistor
     - 0.00729 um2 a fin-gate, from the cell of the smallest inverter of the standard-cell library
   * - MOS capacitor
     - 10 fF/um2, thin oxide
   * - Resistor
     - 200 ohm a square, 0.1 um wide on a 0.2 um pitch, an assumption because the ASAP7 kit has no resistor device
   * - Overhead
     - 1.5 times the device area, for routing, spacing and wells inside each block

Known limitations
-----------------

* The GRO's running sum drifts 3.0 to 4.1 raw steps over 64 gates at tt and up to 10.3 at ss_hot (three mismatch seeds), because en opens and closes the ring through paths whose offset every gate shares, so swap cannot cancel it. The TDC running-sum row is not met. Three attempts on the circuit (chopped enable, matched enables, sharper enable edges), recorded in Design failures, left 1.90 to 3.62 raw steps at tt at best, and the GRO's own start and stop reads 0.0888 raw step a gate at tt against the project's 0.005 (``gro_fixed`` bench).
* One GRO word of 64 reads short in the ``tdc`` bench at tt and at ss_hot (worst of three seeds), because the stage-0 latch closes with the ring and can miss a stage-0 edge in the last tap delay.
* The GRO gains 0.0101 raw step over a 3.8 ns rest at tt and 0.0283 at ss_hot, against 0.005 (0.0044 at ff_cold), by subthreshold conduction of the floating stack nodes and the charge that the gating pair leaves on the held node as it stops (Design failures, GRO hold). No held word changed over the 1 us hold at any corner or at 125 C and 0.735 V. These figures are from ``signoff sim -j 1 signoff/rovic.toml gro_hold --corner C`` on commit 23384af and ``gro_hold_loss`` on commit 2b4e73a, both on the schematic with the GRO of commit 4e28519.
* The DAC output noise is 4.7 nV/rtHz at tt and 6.3 nV/rtHz at ss_hot against a target of 4.
* The ``dac_glitch`` rows hold only while the DAC's ten bits arrive within about 15 ps of each other. The routed logic's arrival spread at the DAC pins is 56 ps at the slow library and 25.5 ps at the fast one, and with the upper four bits 28 ps late the glitch areas reach 2.1 to 2.7 LSB ns at tt. The spread is not yet bounded in the flow's timing.
* The gate's flops have no power-on reset. The first reference edge clears them.
* The model's cold start at ss, 0.665 V, -40 C has not been run with the 3.0 fF band unit, so lock there is not yet shown. At ff, 0.735 V, 125 C it raises the lock flag at N = 12, 14 and 16 with error code 0 (model fitted to the schematic, commit fdee39b). With this unit the ``ring_bands`` bench (schematic, commit e636710) puts band 15 at 2.80 GHz at code 256 at ff, 0.735 V, 125 C and band 0 at 4.88 GHz at code 767 at ss, 0.665 V, -40 C, so 3.0 and 4.0 GHz lie inside the locked code window at both.
* With the resistors and capacitors 20% small at the slow process and 125 C, the DAC is not monotonic (-0.65 LSB with mismatch, 0.03 LSB without) and the vl reference reaches 2.05 ohm, because the switches do not scale with the ladder and the larger ladder current starves the vl follower's second stage.
* With doubled wire loads the tt transistor loop did not raise the lock flag within its 270 ns run, and the model agreed with the ff_cold settling run within 20.24% against 20%.
* Over 16 mismatch seeds the ``tdc`` bench misreads up to 3 words of 64 at ff_cold (7 of 16 seeds), where the three seeds of the sign-off run read none, and the smallest DAC step falls to 0.14 LSB at ss_hot (Mismatch sweeps).
* Several benches lose the time step or the operating point at -40 C and at some crossings (the hold decks, the divider deck at ss and -40 C, one ``tdc`` seed at ff, 0.665 V, 125 C), so those rows are not read there. Corner crossings lists every case.
* With the resistors and capacitors at 0.8 at ss and 125 C, the divider's first period after restart was 13.46 clock periods at N = 16, so the ``model`` bench stopped there. A race between the release of restart and the restorer's first edge is suspected, not confirmed (Corner crossings).
* No LVS of the routed logic is run, because the flow's ``make lvs`` fails as installed. No DRC is run beyond the detailed router's own check.
* The logic's power is taken at the flow's default switching activity. The flow reads no activity file from a simulation of the logic and sets no activity before its power report, so the figure does not follow the loop's own toggling. ``report_activity_annotation``, run once by hand in an OpenROAD session on the routed logic of the ``flow`` bench on commit 899e0fa (typical library, the flow's extraction), counts all 25 043 pins as unannotated, so ``report_power`` takes OpenSTA's default activity at every pin. That default is not stated here, because it was not found in the documentation at hand.
* The closed-loop benches run the logic as RTL without cell delays. The routed logic's delays enter the loop only through the windows of its SDC (the DAC code at the pins within 0.7 ns of the reference edge).
* The split of power by block is taken open loop, where the gates are about 300 ps wide against about 206 ps in lock, and its total lies 1.3% under the locked total. The gap has not been split among its causes (Power by block).
