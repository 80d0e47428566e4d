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
