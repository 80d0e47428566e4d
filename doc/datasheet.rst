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
     - 0.70 V, 5% either way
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
     - asynchronous reset, active low, released synchronously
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
     - bit 0 run, bit 1 open loop from BAND and CODE, bit 2 freeze integrator, bit 3 track
   * - 1
     - NDIV
     - 14
     - N, one of 12, 14 and 16. Any other value sets error code 1 when run is set.
   * - 2
     - BAND
     - 8
     - band for open loop and track (frequency falls as the band rises)
   * - 3, 4
     - CODE
     - 512
     - DAC code for open loop and track, low 8 bits and high 2 bits. The low byte is held until the high byte is written, so the code changes in one step.
   * - 5
     - GAIN
     - 32
     - proportional gain, GAIN/32 codes a raw step at GAINMUL 64. The integral gain is 1/32 of it.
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

With run and track set, the logic loads band, integrator and gain multiplier from BAND, CODE and GAINMUL, releases the divider on the next reference edge and closes the loop at once. Run without track enters the band search, which is a stub in this version, so the oscillator stays at BAND and CODE. Loss of lock and lock detection are stubs too, and ``lock`` stays low.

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
