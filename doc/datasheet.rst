ROVIC datasheet
===============

ROVIC is an integer-N digital PLL for the network-on-chip clock of a switch ASIC. It multiplies a 250 MHz reference by 12, 14 or 16 to give 3.0, 3.5 or 4.0 GHz, from one 0.7 V supply, on the ASAP7 predictive FinFET models. The phase detector is a gated ring oscillator TDC whose phase is held between gates. A digital proportional-integral filter sets a 10-bit R-2R DAC through a first-order delta-sigma modulator, and the DAC sets the regulated rail of a three-stage ring oscillator with 16 capacitor bands.

This is a pre-layout design. Every figure below names its run and whether it comes from transistors or from behavioural stand-ins. No figure comes from the loop model or from an extracted layout yet.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 0.70 V, 5% either way, at the source of a 1 nH and 0.5 ohm supply path (the IP holds 50 pF in series with 4.5 ohm across vdd)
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
     - 31
     - proportional gain, GAIN/32 codes a raw step at GAINMUL 64. The integral gain is 1/64 of it.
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
   * - Gain trim, a slow and a fast window (a window saturated at the full step is taken again at half the step)
     - 36, or about 52 with the retake
   * - Division and release
     - 10
   * - Acquisition and the 32-cycle lock count
     - 40 to 72

That is 201 to 233 reference cycles from the release to the lock flag in the model's cold starts on the test fits, within the 300 planned. With run and track set, the logic loads band, integrator and gain multiplier from BAND, CODE and GAINMUL, releases the divider on the next reference edge and closes the loop at once. The closed-loop transistor bench starts this way.

The code is loaded one reference cycle after the TDC word is sampled, because the half-cycle path from the falling-edge word register could not close at the slow corner. ``lock`` rises after 32 consecutive errors within LOCKWIN of the set point and falls after 4 consecutive errors beyond four times LOCKWIN, after which the loop acquires again. A gate that is still open at the falling edge counts as a late error of 64 raw steps, so a stopped oscillator drops ``lock`` within a few cycles. An integrator held above code 959 or below 64 for 8 cycles in acquisition or lock starts the band search again.

Performance
-----------

Figures from the closed loop come from the ``loop`` bench at tt, with every analog block on transistors and the logic as the RTL itself (``make loop``). The loop starts in track mode at N = 16 with the preset band, code and rail, and with div 12 raw steps late.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Source
   * - Lock from the preset start, held to the end of a 250 ns run
     - 44.8 ns
     - at most 300 ns
     - transistors, tt
   * - Oscillator cycles over 10 reference cycles, less 160
     - 0
     - 0
     - transistors, tt
   * - Sign of the first correction
     - +1
     - at least 1
     - transistors, tt
   * - Reference spur
     - -46.4 dBc
     - at most -35 dBc
     - transistors, tt
   * - Raw step of the GRO
     - 26.7 ps (tt), 38.4 ps (ss_hot), 19.3 ps (ff_cold)
     - 18 to 40 ps
     - transistors, GRO alone
   * - Oscillator at 4.0 GHz
     - band 8, code 423 (tt), band 8, code 925 (ss_hot), band 13, code 401 (ff_cold)
     -
     - transistors, oscillator fit of the ``loop`` bench
   * - Oscillator gain at 4.0 GHz
     - 2.15 MHz a code (tt), 1.17 MHz a code (ss_hot), 2.37 MHz a code (ff_cold)
     -
     - transistors, oscillator fit of the ``loop`` bench

Range, band overlap, DAC monotonicity with mismatch, periodic jitter, TDC running sum, bandwidth, peaking, lock time from reset, integrated jitter and model agreement are not measured yet. Their rows are open in the pending list of the sign-off configuration.

Power
-----

The analog blocks draw 1.30 mW from the 0.7 V supply at tt, locked at 4.0 GHz (``loop`` bench, transistors). The DAC and its reference followers take about 0.5 mW of it, and the regulator's bleed about 0.2 mW. The logic's share needs the flow's power report, which is not built yet.

Area
----

Area is not reported yet. It will come from the flow's logic area and from device counts and capacitor densities for the analog blocks. The largest capacitors are the DAC reference decoupling (two 1 nF, about 50 000 um2 each as thin-oxide MOS capacitors) and the regulator decoupling (200 pF, about 10 000 um2).

Known limitations
-----------------

* The gate's flops have no power-on reset. The first reference edge clears them, and the closed-loop bench gives one reference edge before the register writes for that reason.
* The regulator sources current only, so the rail falls at the rate that the ring draws from the decoupling capacitor (about 1 mV/ns at 4 GHz) after a large code decrease.
* A bit of the GRO's ripple counter can flip while it holds through a long run of short gates in lock (seen at ss_hot), which upsets the loop. The counter flops need static storage.
* The DAC output noise is 4.5 to 5.9 nV/rtHz against a plan target of 4 nV/rtHz.
* The DAC reference filter settles in microseconds after power-up, and nothing waits for it yet.
