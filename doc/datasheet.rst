ROVIC datasheet
===============

ROVIC is an integer-N digital PLL for the network-on-chip clock of a switch ASIC. It multiplies a 250 MHz reference by 12, 14 or 16 to give 3.0, 3.5 or 4.0 GHz, from one 0.7 V supply, on the ASAP7 predictive FinFET models. The phase detector is a gated ring oscillator TDC whose phase is held between gates. A digital proportional-integral filter sets a 10-bit R-2R DAC through a first-order delta-sigma modulator, and the DAC sets the regulated rail of a three-stage ring oscillator with 16 capacitor bands.

This is a pre-layout design. Every figure below names its run and whether it comes from transistors or from the loop model fitted to them. No figure comes from an extracted layout.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 0.70 V, 5% either way, at the source of a 1 nH and 0.5 ohm supply path (the IP holds a bare 20 pF and 80 pF in series with 3.9 ohm across vdd)
   * - Junction temperature
     - -40 to 125 C
   * - Reference
     - 250 MHz, 150 ps edges, 500 ohm source, phase noise floor taken as -150 dBc/Hz
   * - Output load
     - 20 fF fabric clock
   * - Corners simulated
     - tt (0.70 V, 25 C), ss_hot (0.665 V, 125 C), ff_cold (0.735 V, -40 C), with resistors and capacitors at 1.0, 1.2 and 0.8 of nominal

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
     - register write port, synchronous to the reference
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
     - bit 0 run, bit 1 open loop from BAND and CODE, bit 2 freeze integrator, bit 3 track. A rise of run clears the error and starts a new sequence.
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

The DAC's step from 511 to 512 carries a glitch about ten times larger in area than that of any other step, and a locked code whose dither crosses it misses the jitter limit. The sequencer therefore keeps the start code out of the two 32-code bins next to 512. If the code search ends in the bin below 512, the slower band is read at code 544, and if it ends in the bin above, the faster band is read at code 480. Band 0 and 15 have one neighbour only and always move inward. When the read places the target beyond the guard, that band's half of the window is searched and the trim runs there. The first band and bin are kept when the read does not clear the guard, or when the second search ends in a bin at either end of the window, so a target that no neighbour can move lands where it did before. The guard is one search bin, well beyond the dither of about one code and the few codes that the integrator wanders in lock, and it needs no finer search.

With run and track set, the logic loads band, integrator and gain multiplier from BAND, CODE and GAINMUL, releases the divider on the next reference edge and closes the loop at once. The closed-loop transistor bench starts this way.

The code is loaded one reference cycle after the TDC word is sampled, because the half-cycle path from the falling-edge word register could not close at the slow corner. ``lock`` rises after 32 consecutive errors within LOCKWIN of the set point and falls after 4 consecutive errors beyond four times LOCKWIN, after which the loop acquires again. A gate that is still open at the falling edge counts as a late error of 64 raw steps, so a stopped oscillator drops ``lock`` within a few cycles. An integrator held above code 959 or below 64 for 8 cycles in acquisition or lock starts the band search again.

Performance
-----------

Every figure is from the schematic transistors or from the loop model fitted to them. Each comes from ``signoff sim -j 1 signoff/rovic.toml BENCH --corner C``, one bench at one corner, the ``loop`` and ``model`` benches on commit 541894f and the ``dco`` and ``tdc`` benches on commit c3b52da, whose sources are unchanged since. The full sign-off run on commit 93b4ddb gave the same figures. The README's results table gives every row of the specification at each corner. The closed loop on transistors starts in track mode at N = 16 with div 12 raw steps late, vdd fed through 1 nH and 0.5 ohm.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Source
   * - Lock flag from the track-mode start 12 raw steps late
     - 197.4 ns
     - 200.7 ns
     - 197.0 ns
     - ``loop`` bench; transistors at tt, a settling run with the ring, buffer, divider, gate and GRO fitted at the corner elsewhere
   * - Settling within 3 raw steps, held to the end of the run
     - 69.4 ns
     - 72.7 ns
     - 65.0 ns
     - the same runs
   * - Oscillator cycles over 10 reference cycles, less 160
     - 0
     - 0
     - 0
     - ``loop`` bench, transistors (at ss_hot and ff_cold from 5 raw steps late)
   * - Reference spur, larger of the tones at fref and fref/2
     - -55.1 dBc
     - -58.6 dBc
     - -44.8 dBc
     - ``loop`` bench, transistors, the last 16 cycles at a step whose floor is -87, -85 and -71 dBc
   * - Model against transistors from the same start, largest gap
     - 12.2%
     - 9.7%
     - 16.1%
     - ``loop`` bench, model against the runs above
   * - Tuning range, slowest band at code 64 to fastest at code 960
     - 1.65 to 6.70 GHz
     - 1.35 to 5.61 GHz
     - 2.27 to 8.01 GHz
     - ``dco`` bench, transistors
   * - Periodic jitter, 10 mV at 100 MHz on vdd, worst of 3.0, 3.5 and 4.0 GHz
     - 0.65 ps
     - 1.50 ps
     - 0.42 ps
     - ``dco`` bench, transistors
   * - Smallest DAC step, worst of 3 mismatch seeds
     - 0.73 LSB
     - 0.22 LSB
     - 0.80 LSB
     - ``dco`` bench, transistors
   * - GRO raw step
     - 25.7 ps
     - 34.3 ps
     - 20.2 ps
     - ``tdc`` bench, transistors
   * - Closed-loop bandwidth after trim, nearest a limit over N at 0.85, 1 and 1.15 of the trimmed gain
     - 5.39 MHz
     - 9.75 MHz
     - 5.44 MHz
     - ``model`` bench, model
   * - Peaking, worst over N and the trim tolerance
     - 1.27 dB
     - 1.25 dB
     - 1.24 dB
     - ``model`` bench, model
   * - Reset release to lock flag, worst over N
     - 1.04 us
     - 0.95 us
     - 1.10 us
     - ``model`` bench, model
   * - Integrated jitter, 100 kHz to 100 MHz at 3.5 GHz
     - 3.11 ps
     - 4.20 ps
     - 2.59 ps
     - ``model`` bench, model, an estimate from simulated sensitivities and device noise

The ring's phase noise is the largest share of the jitter (2.73 ps at tt, 3.85 ps at ss_hot). The reference is taken to have a phase noise floor of -150 dBc/Hz, which the model states as an input condition. The jitter row does not carry the DAC's glitch at the major carry, which the sequencer keeps away from the start code (see Start-up).

Margins
-------

The margin of a row is the distance from its worst figure to the nearest limit, negative where the limit is missed. It is given with single wire loads (0.15 fF on every internal net), with doubled loads, and at the worst of the five corner crossings (ss at -40 C; ff at 125 C with 0.665 V and with 0.735 V; ss and ff with the resistors and capacitors at the other end of their spread). Every figure comes from the schematic. The single-load figures are from the full sign-off run of commit 46002d3, with the ``tdc`` bench from ``signoff sim`` on commit 96d2fab and the ``ring_bands`` bench on commit 4da9d74. The doubled figures are from ``signoff run signoff/rovic.toml -D wire=double`` on commit 96d2fab and ``ring_bands`` on 4da9d74. The crossing figures are from the ``make crossings`` runs, in which the ``loop`` bench was not run and the ``model`` bench stopped before its bandwidth, peaking and lock-time rows. Wire loads, Corner crossings and Mismatch sweeps give every figure and the cause of each miss.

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
     - -16 steps (ss_hot, seeds 1 and 2; seed 3 stopped)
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
     - not measured
     - not measured
     - flow not built
   * - logic_hold
     - not measured
     - not measured
     - flow not built
   * - logic_routed
     - not measured
     - not measured
     - flow not built
   * - power_logic
     - not measured
     - not measured
     - flow not built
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
     - +1.7 ps (ss_hot, seeds 1 and 2; seed 3 stopped)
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
     - +0 words (ss_hot; no operating point at tt and ff_cold)
     - +0 words (ss_hot; no operating point at tt and ff_cold)
     - +0 words (ff hot, 0.665 V)
   * - gro_hold_errors_hot
     - +0 words (ff_cold temp=125 vdd=0.735)
     - +0 words (ff_cold temp=125 vdd=0.735)
     - +0 words (ff hot, 0.665 V)
   * - gro_hold_cover
     - +0 gates (ss_hot; no operating point at tt and ff_cold)
     - +0 gates (ss_hot; no operating point at tt and ff_cold)
     - +0 gates (ff hot, 0.665 V)
   * - gro_hold_loss
     - -0.023 raw steps (ss_hot; no operating point at ff_cold)
     - -0.0218 raw steps (ss_hot; no operating point at ff_cold)
     - -0.0334 raw steps (ss, passives 0.8)
   * - gro_hold_loss_hot
     - -0.0282 raw steps (tt temp=125 vdd=0.735)
     - -0.0391 raw steps (tt temp=125 vdd=0.735)
     - -0.0293 raw steps (ss, passives 0.8)


Power
-----

The analog blocks draw 1.56 mW from the supply at tt, 1.22 mW at ss_hot and 2.15 mW at ff_cold, locked at 4.0 GHz (``loop`` bench, transistors). The DAC and its reference followers take about 1.2 mA of it (``dac_zout`` deck) and the regulator about 0.46 mA of its own. The logic's share needs the flow's power report, which is not built yet.

Area
----

The area report is not written yet. The on-chip capacitance, at 10 fF/um2 of thin-oxide MOS capacitor, is 322 pF in the DAC (120 pF of reference filters, two 100 pF reference capacitors and 2 pF of rung filter, about 32 200 um2), 55 pF in the regulator (about 5 500 um2) and 100 pF in the supply decoupling (about 10 000 um2).

Known limitations
-----------------

* The GRO's running sum drifts 3.0 to 4.1 raw steps over 64 gates at tt and up to 10.3 at ss_hot (three mismatch seeds), because en opens and closes the ring through paths whose offset every gate shares, so swap cannot cancel it. The TDC running-sum row is not met.
* One GRO word of 64 reads short in the ``tdc`` bench at tt and at ss_hot (worst of three seeds), because the stage-0 latch closes with the ring and can miss a stage-0 edge in the last tap delay.
* The GRO gains 0.010 raw step over a 3.8 ns rest at tt and 0.028 at ss_hot, against 0.005. The 1 us hold deck finds no operating point at tt and ff_cold, though at ss_hot and at 125 C and 0.735 V no held word changed.
* The DAC output noise is 4.7 nV/rtHz at tt and 6.3 nV/rtHz at ss_hot against a target of 4.
* The DAC's step from 511 to 512 carries a glitch of 217 LSB ns at tt. The carry guard holds only at the start. In lock and in track mode the code follows temperature and supply and can reach 512, which the rail rule (codes 64 and 959) does not see. Bands closer than about 64 codes or farther apart than about 220 codes leave the code next to 512.
* The gate's flops have no power-on reset. The first reference edge clears them.
* At the fast process and 125 C the ring runs faster at the bottom of its rail than when cold, because the threshold falls faster than the mobility near a 0.39 V rail. Band 15 then runs at 3.28 GHz at code 256 (``bank_low_hot``, ``ring_bands`` bench), and 3.0 GHz lies below the locked code window, so a cold start at N = 12 ends in error 2 at ff and 125 C. The band unit of 2.3 fF is too small by about a fifth.
* With the resistors and capacitors 20% small at the slow process and 125 C, the DAC is not monotonic (-0.65 LSB with mismatch, 0.03 LSB without) and the vl reference reaches 2.05 ohm, because the switches do not scale with the ladder and the larger ladder current starves the vl follower's second stage.
* With doubled wire loads the tt transistor loop did not raise the lock flag within its 270 ns run, and the model agreed with the ff_cold settling run within 20.24% against 20%.
* Over 16 mismatch seeds the ``tdc`` bench misreads up to 3 words of 64 at ff_cold (7 of 16 seeds), where the three seeds of the sign-off run read none, and the smallest DAC step falls to 0.14 LSB at ss_hot (Mismatch sweeps).
* Several benches lose the time step or the operating point at -40 C and at some crossings (the hold decks, the divider deck at ss and -40 C, one ``tdc`` seed at ff, 0.665 V, 125 C), so those rows are not read there. Corner crossings lists every case.
