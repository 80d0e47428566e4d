Design failures
===============

Each entry gives what failed, its cause and the fix. All were seen at the typical corner unless a corner is named.

Blocks
------

Ring rail sensitivity too high
   A plain slvt ring gave K/f of 3.9 per volt at a 0.47 V rail, against 3 per volt, because the drive current rises steeply with the rail near threshold. 540 ohm source degeneration on each device and 72 fins bring it to 2.2 per volt (2.5 cold).

Output buffer delay moved with the supply
   The first buffer moved 0.59 ps peak-to-peak under 10 mV of supply ripple, because its delay was 41 ps. A larger chain, a 6 fF coupling capacitor and a 100 kohm bias resistor cut the delay and gave 0.31 ps.

DAC references drifted after every code step
   The first VH and VL followers crossed over near 2 MHz, so the ladder's code-dependent current (up to 104 uA a step) moved the references by tens of mV for hundreds of ns. In the loop that is about 140 MHz of frequency error for 100 ns after a 16-code step. Two-stage followers with 1 nF decoupling and crossover at 100 to 250 MHz keep the excursion below 0.3 mV and settled within 2.2 ns.

GRO held nodes drifted
   With the supply switches at the rails, the floating virtual rails kept feeding the stopped nodes, which moved about 25 mV over a 4 ns hold. The enable pair now sits next to each stage output, with sram devices.

GRO counter and p0 disagreed
   A stop inside a stage-0 edge let the counter settle about 70 ps late, after strobe. Stage 0 is buffered once for both the counter and its sense flop, and the reset chain was lengthened.

GRO counter lost its state at ss_hot
   The counter's dynamic nodes float for a whole reference period at 125 C. A weak keeper was added on each count node.

Gate sign wrong for long gates
   The order flop sampled the inputs, which are high for only 2 ns, so gates longer than that gave the wrong sign. The order now comes from the flops through a latch that the reset blocks.

Band bank spent above 4.6 GHz
   With a 2 fF unit and no fixed load, band 15 ran at 3.30 GHz at ff_cold and code 256 (ring alone on an ideal rail), so 3.0 GHz needed a code near 118, outside the locked window of 256 to 767. Band 0 still reached 8.26 GHz at ss_hot and code 767, far above the 4.6 GHz that is needed. Each stage now carries 6 fF of fixed load and a 2.3 fF bank unit, which in the same deck gave 2.70 GHz and 5.39 GHz.

Output buffer idled at mid-rail with the ring stopped
   With the ring at its operating point, the self-biased restorer sat at its trip point, and the buffer drew 710 uA from vdd with ``clk_div`` at 0.39 V (dco bench at tt). While ``restart`` is asserted, the restorer input is now pulled to vss and its bias loop opened, which leaves 0.1 uA and ``clk_div`` at 0.70 V.

Bias switch skewed the buffer's duty cycle
   The first bias switch was a single NMOS, which passes the high half of the restorer output poorly, so the bias settled low and the duty cycle moved from 49.7% to 52.6% at 4.17 GHz (tt, ideal rail). A transmission gate gave 49.8%.

Buffer delay moved with the supply at ss_hot
   Under a 10 mV, 100 MHz ripple on vdd the buffer delay moved 0.71 ps peak-to-peak at ss_hot with the earlier sizes (ring and buffer on an ideal rail), and 0.73 ps once the park devices were added, against 0.5 ps. Ten fins in the restorer, 24 in the predriver and a 50 kohm bias resistor, which lets the trip point follow the ripple faster, gave 0.60 ps at ss_hot and 0.41 ps at tt in the same deck, for 14 uA more supply current at tt.

Rail still settling in the ripple runs
   The first ripple runs read 5.8 ps of time-interval error at ss_hot and 3.0 GHz, while the rail carried only 0.08 mV of the 100 MHz tone. The rail was still settling from the kicked start (0.37 mV between 10 and 30 ns), because the regulator only sources. The time-interval error is now read from 30 ns.

Supply pin ripple grew with the larger buffer
   With the restorer and predriver enlarged, vdd at the IP's pin moved 8.47 mV peak-to-peak at tt and 4.0 GHz behind 1 nH and 0.5 ohm (dco bench), against 7.78 mV before and the 8 mV that a 692 to 700 mV window allows. Not mended yet: the decoupling cell needs more capacitance with its damping resistor matched to it.

GRO counter lost a held count
   The weak keepers held each ripple-counter stage only while its clock was low, so a count held with the clock high flipped after about 40 ns at ss_hot. Every stage is now a static master-slave toggle flop in clocked-inverter form, which holds on either clock level. Its full carry takes about 91 ps at ss_hot (126 ps with doubled wire loads) from the rise of the stage-0 copy, so strobe gained two stages and now rises 154 ps after en falls at ss_hot (210 ps with doubled wires).

GRO raw step out of range with doubled wire loads
   With 1-fin ring devices the wire capacitance was about half of each ring node, and the step at ss_hot went from 38.3 ps to 56.6 ps with doubled wires while ff_cold sat at 19.3 ps. Six fins on every ring device, slvt inverters at 96 nm and sram gating bring the free-running step to 20.0 ps at ff_cold, 33.7 ps at ss_hot and 37.6 ps at ss_hot with doubled wires. The gating now loads en with 84 fins, so the block buffers en with an even chain of its own.

Held ring nodes drifted to mid-rail
   With the six-fin ring a node held low rises about 1 mV/ns at ss_hot and settles near 0.36 V after about 430 ns, because more leakage flows into the floating node than out of it. Over a 4 ns hold the drift is 2.3 mV at ss_hot and at ff, 0.735 V, 125 C. Over a long rest it would clock the counter through the stage-0 copy, so that copy is now a latch that is open only while the ring runs.

Running sum of the GRO drifted by a fixed amount each gate
   In the tdc bench at tt the code of every ramp gate read 0.28 to 0.36 raw step (7.3 to 9.5 ps) short of the input time at the gate pins, so the running sum drifted to 17.9 and 23.8 raw steps over 64 gates (seeds 1 and 2). en rises through one side of the gate's XOR and falls through the other, so the ring runs shorter than the input time, and the difference changes with mismatch by about 0.08 raw step between seeds. Swapping ref and div cancels the mismatch of the two input paths only. Not mended yet.

Transient stopped in the tdc bench
   ngspice stopped with a time step too small on the tdc deck at step ceilings of 10 ps and more, both on input edges and just after a gate where nothing switched, with a 10 fF input capacitance and with the gear method too. A ceiling only inside the gates could not be used, and every run takes 5 ps (4 ps at the fast process), which makes the bench about 13 CPU minutes a seed at tt.

DAC reference out of regulation at ss_hot
   With 100 pF in place of 1 nF, the first followers were stable only with 4 to 5 ohm peaks near 1 GHz, and at ss_hot the vh follower reached 9.4 ohm at dc at code 0. At 0.57 V from a 0.665 V supply its pair and load were out of saturation, and the pass device carried only the ladder current. An lvt pair, a 400 ohm bleed from vh to vl that holds both pass devices near 0.6 mA, a wider pass device and second stage, and 1 ohm in series with each 100 pF bring every code and corner to at most 1.43 ohm up to 250 MHz (vh at ss_hot), with peaks of 2.75 ohm near 700 MHz.

Always-on rung switches coupled supply ripple into vset
   The rung switches' nmos gates tied to vdd put about 1.6 pF between vdd and the ladder nodes, and vset took -17.5 dB of a 100 MHz supply ripple (-54 dB before). The gates now take vdd through 100 kohm and 2 pF, which gives -45 dB.

DAC carry lost with a reference offset
   At ss_hot with mismatch seed 2 the vh follower sat 75 mV low, which raised each leg's pmos resistance above its nmos, and the step at code 256 fell to 0.08 LSB. The leg switches are now twice as wide (about 4.8 ohm at tt), which gives 0.32 LSB in the same case.

DAC output noise over 4 nV/rtHz
   With an 800 ohm unit and 190 uA follower tails vset carries 4.7 nV/rtHz at tt and 6.3 at ss_hot, of which the ladder gives 3.6 at tt. Tails 2.5 times larger and a 700 ohm unit gave 3.9 nV/rtHz at tt (5.1 at ss_hot), but that version lost lock in the closed loop (see the next entry) and was taken back, so the noise is still open.

Closed loop lost lock after a DAC revision
   With the larger followers, the 700 ohm unit, vh at 0.59/0.7 of vdd and a 250 ohm bleed, the tt loop took a code step from 489 to 567 and then to 725 in its first cycles and was still 3.3 raw steps off at 249 ns. A step across a carry makes vset overshoot by about 44 mV for under a nanosecond (the same in the version that locks), the 300 MHz regulator follows it, and the rail then falls only at the rate of the ring and the sink, about 5 mV/ns. The DAC was taken back to the version that locks at tt in 44.8 ns. Not mended yet: 2 to 3 pF on vset cuts the overshoot to about 4 mV at that step (17 mV at the major carry) and needs a closed-loop run.

Regulator out of headroom at the top of the rail
   With the 1 kohm bleed replaced by a 0.1 mA sink, the single-stage regulator reached only 10 to 20 MHz at ss_hot with vset at 0.565 V. Its slvt pair and mirror left saturation, and the rail settled 31 mV above vset. An lvt pair sets the tail lower, an 800-fin pass device at twice the minimum length keeps the gate within reach, and 50 pF in place of 200 pF gives 96 MHz and 88 degrees there.

Regulator ripple through its bias
   The regulator's reference current came from a resistor to vdd, so a 100 MHz supply ripple moved the tail current, and the pass gate followed vdd by only 85%. The rail took -29.6 dB at ss_hot and code 767. The bias resistor is split around 5 pF, which gives -34.5 dB.

Logic
-----

GRO counter decoded one cycle early
   The decoder formed 14 * count + s, which assumes that the counter steps as the ring wraps from state 13 to 0. The counter is clocked by p0 rising, which is state 0 to 1, so every word latched in states 1 to 13 read 14 raw steps high against a word latched in state 0. The decoder (logic, C++ measurement and the stand-in) now subtracts one count in states 1 to 13.

A difference taken across several open gates
   After gates that were still open at the falling edge, the next closed word differed from the last closed one by several gates modulo 224, and the filter took -205 raw steps in one cycle. The decoder now re-primes after any open gate, so the next closed word only sets the previous code.

GRO counter bit flipping in lock
   In the closed loop on transistors at tt, the code twice jumped by about 300 (at 116 ns and 196 ns), because a GRO word read below the previous one and the decoder took the difference modulo 224 as a gate of about 220 raw steps. No gate within one reference period reaches 216 raw steps (4 ns is 207 steps at ff_cold), so the decoder now takes such a difference as a misread word. The words that the loop bench now writes to its waveform showed the cause at ss_hot: the counter went from 3 to 11 between two gates of 6 raw steps, so its top bit flipped with no carry. In lock the ring moves only about 6 raw steps a reference cycle, and the top counter bit holds for about 75 ns, far longer than the 4 ns holds that the block was tested for, and its dynamic nodes do not keep their state that long. That jump (112 raw steps) is below the decoder's limit, and the ss_hot loop did not settle again within the run. Not mended yet: the counter flops need static storage.

Closed loop with behavioural stand-ins
--------------------------------------

Cycle slip at the start of track mode
   The sequencer released ``div_restart`` on a setup clock edge before the first reference edge, so the first div edge opened a div-first gate that stayed open over the falling edge, and every later gate was opened by div. The last register write is now left for the first reference edge, so the divider is released on a reference edge.

Icarus time reversal
   The first cosimulation wrapper generated its register writes and an output delay with Verilog delays. When ngspice rejected a time step after the Icarus shim had advanced to a Verilog event, the shim reported a time reversal and the run went on out of step. Reset and the setup clock now come from the deck, and nothing in the wrapper waits on a delay.

Swapping in transistor blocks
-----------------------------

Stand-in bridges reading transistor edges
   With the transistor divider alone, and then with the transistor ring, buffer and divider, the transient stopped with "Timestep too small" (time step 6e-24 s) at the end of a bridge edge of a behavioural block that met a transistor edge (the buffer's ``clk_div`` into the divider, then the divider's ``div`` into the gate). The gate, GRO and reference buffer were swapped in together with the oscillator and divider, so no bridge of a stand-in reads a transistor edge.

No operating point with the cosimulation
   With every block on transistors and the cosimulated logic, the operating point failed in gmin and source stepping in most decks, and which deck failed changed with the order of the lines. Without the logic it converged only sometimes, because the clocked blocks hold dynamic nodes. The bench now finds the operating point of the analog core alone (DAC, regulator, ring, buffer) with the logic's pins at the preset, and starts the whole loop from it with ``uic``. The clocked blocks start from zero, and an early reference edge clears the gate.

Rail pushed up by the reset code
   The logic shows its reset code (512) for the first few hundred ps until the register writes land. The regulator, which can only source, lifted the rail by 18 mV, which then decayed at about 0.5 mV/ns. The oscillator fit read the frequency on the decaying rail and chose a preset code 47 codes low, and in the loop the rail fell while the code rose, so the correction sign read -1 and the phase error grew to 19.5 raw steps before it turned, missing lock in 250 ns. The regulator now has a 1 kohm bleed (0.47 mA) so that the rail falls at about 3 mV/ns, CODE takes effect in one step when its high byte is written, the bench writes CODE first and starts the DAC pins at the preset, and the preset code is refined by secant steps.

GRO lost at ff_cold
   The raw-step run stopped with "Timestep too small" at -40 C at a 5 ps ceiling, where the raw step is 19 ps. That run now takes a 2 ps ceiling, and the fits and the loop take a fifth of the raw step when that is below 5 ps.

Gate and GRO operating point at ss_hot and ff_cold
   The operating point of the gate and GRO failed at both extreme corners. The raw step now comes from the free-running GRO alone, started from its state 0 with ``uic``.

Sequencer and filter timing
---------------------------

Half-cycle path from the TDC word to the DAC code
   With the product of GAIN and GAINMUL registered, the two sums formed side by side and the word decoded ahead of the falling-edge register, the synthesis estimate at the slow corner (RVT, 5% derate, 1.8 ns low phase) still left -2130 ps of slack from the word register to the code register. The phase error is now registered on the rising edge and the code follows a cycle later, with the integral gain at Kp/64 and GAIN 29 by default. The same estimate gives +338 ps on the half cycle and +729 ps into the code register (``make timing-estimate``).

Trim windows read open after a divider restart
   The gate is held open by ref while the divider is in restart. When the oscillator runs fast by more than the divider's own delay, the first div edge after the release closes that gate before the next reference edge, and every later gate pairs a reference edge with the div edge after its own. Such gates are nearly a period wide and read open at every falling edge, so the trim window above the chosen code saw no width and ended in error 3 at the typical fit. The code is now searched in every band, both trim windows run after one restart from the slow side (the fast window carries on without a restart), and acquisition starts two codes below the zero crossing that the trim windows give.

Band decisions for very fast and very slow oscillators
   Div-first gates wider than half a period read open at every falling edge, and so do the gates of an oscillator more than 50% slow, so the band search took a band 77% fast for slow and one 81% slow for fast. A saturated decision now uses the sign of the last latched gate (div first means fast) and whether a gate closed between every pair of falling edges (a slipped fast oscillator closes one each cycle, a very slow one does not).

NDIV write while running gave error 1
   ``div_sel`` is registered and changes only while the divider is held, so the sequencer, restarted by the write, saw a mode that did not yet match NDIV and raised error 1. It now waits in idle until the mode has been taken.

Acquisition from the bottom of the code bin
   Started at the bottom of the last 32-code bin, acquisition at N = 14 took 124 cycles with the integral gain at Kp/64, and lock came 300 cycles after the reference wait. Starting from the trimmed zero crossing brings acquisition and lock to 37 to 40 cycles.

Trim window saturated at a high loop gain
   At 3.5 times the design loop gain (a multiplier near 18), the slow trim window drifted 18 raw steps a cycle, and its gates passed half a period after one linear reading, so the trim ended in error 3. A window with fewer than two linear readings is now taken again at half the step (24 codes), which still gives a slope difference far above 20 raw steps at such a gain.

Gain trim read on the DAC's major carries
   The chosen code is 16 above a multiple of 32, so trim windows 48 codes either side of it sat on multiples of 32. In the transistor DAC sweeps code 512 is 5 mV (about 20 LSB) above its neighbours at tt and 3.4 mV at ff_cold, and 256 and 768 are also off by 2 to 3 mV. A window on code 512 took the frequency of a code some 20 higher, so the slope difference and GAINMUL depended on which side of a bin boundary the code search ended. At tt, N = 14 GAINMUL was 113 to 115 or 80 to 82 by seed and the trimmed bandwidth reached 11.1 MHz, and at ff_cold, N = 14 and 16 it reached 10.2 MHz. The trim step is now 45 codes (23 for the half step), so both windows sit on odd codes, with the scale and the error 3 limits of the slope difference scaled to match. Over seeds 1 to 6 at N = 12, 14 and 16 the model's trimmed bandwidth is now 6.4 to 7.7 MHz on both transistor fits.

Logic bench around the model
----------------------------

Open gates gave no phase error
   The decoder gives zero error while it is not primed, and every open word clears the priming, so the late limit is given only for the first of a run of open words. When every gate straddles the falling edge (after a first div edge that closes the restart gate ahead of its reference edge, or after a div edge pushed 2 ns late), the filter sees zero error and holds its code. In the model this stopped a cold start at ff_cold, N = 12, in acquisition until the search limit raised error 2, and it stalled track starts with the first div edge 100 ps early. The decoder now gives the late limit for every open word, primed or not, and the logic bench locks in all of those cases.

Lock flag 9 to 12 us after reset release
   The sequencer waits 2000 reference cycles (8 us) after reset for the DAC references before the band search, so the model's cold starts reach the lock flag 8.8 to 11.6 us after reset release at the three hand-written fits, against the 1.5 us of the specification. The references now settle while reset is held after power-up for the minimum time that the datasheet states, and the sequencer waits 16 cycles after the release.

Register writes lost after reset release
   The model's first cold starts wrote NDIV on the first reference edge after reset release, while the logic's reset synchroniser still held the register block, so the divider stayed at N = 14 and the loop slipped a cycle every few reference periods at N = 16. The model now waits two reference edges before its first write.

Acquisition started a period out of step
   The divider's first edge after a release comes up to one oscillator period early or late, so at the trimmed code it often closes the restart gate just ahead of its reference edge. Every later gate then runs from a reference edge to the div edge after it and reads open, and the filter pulled the phase round by most of a period against the late limit. With the 16-cycle reference wait this took 145 to 194 cycles of acquisition in five of the nine cold starts, and lock came 1.3 to 1.5 us after reset release. The first word after a release (the restart gate) is now not used, and an open gate in the next two cycles is read as the early limit until a gate closes in time. Acquisition and the lock count then took 49 to 70 cycles in the eight cold starts that reached acquisition.

Restart gate kicked the code in track mode
   Since every open word gives the late limit, the gate held open through the restart gave a late error of 64 raw steps on the first cycle of track mode, and the code jumped about 80 codes for one cycle. The model's step from a 12-step late start then left the linear loop by 4.2 raw steps, and its known-answer test failed. That first word is now not used in any acquisition.

Measurement windows lost to a first div edge ahead of its reference edge
   The same early first edge left the search and trim windows with open gates only. With the 16-cycle reference wait, the code search at ss_hot, N = 14, saw a slightly slow oscillator that started a period out of step, read it as fast from the saturated rule, and chose a bin 54 codes low, so the fast trim window drifted past the falling edge and the trim ended in error 3. At tt the trim with the fitted falling slew read GAINMUL 95 against 84 with a fast fall, from a slope window cut to four readings. A ref-first gate that reads open still brings in its word one cycle later, and the ring advance between the words of successive falling edges is its width. Such readings now count as linear, in runs of their own kind, and both cases pass.

Trim window with one reading before the edge crossing
   At ff_cold, N = 12, the slow trim window often started with div just ahead of its reference edge. It gave one open reading, crossed the edge and then gave closed readings, and the run of one reading ended the window with no slope, so 7 of 20 seeds of the model's cold start ended in error 3 after the retake at half the step. A lone reading is now dropped, and a reading of the other kind starts the run again. The cold start then locked at all 60 seeds of each fit and N.

Bandwidth under 5 MHz at the low end of the trim tolerance
   The trim sets the product of the detector gain and GAINMUL/64 to 0.108 raw steps a cycle a code, so the loop gain Kp G is GAIN/32 times that (0.098 at GAIN 29). With the code loaded two cycles after its sample and the 100 MHz regulator pole of the hand-written fits, that gives 6.6 MHz at the trim target (5.4 MHz with neither the extra cycle nor the pole). The trims of the model's cold starts land at 0.92 to 1.03 of the target, mostly from the curvature of the tuning curve across the trim windows, so 0.85 of the trimmed gain gave 4.8 MHz at ss_hot, N = 16. GAIN now defaults to 31 (7.2 MHz at the target), and the model gives 5.25 to 9.22 MHz and at most 1.20 dB of peaking at 0.85, 1 and 1.15 of the trimmed gain at every N and fit. Trims from other noise seeds spread from 0.87 to 1.17 of the target at ss_hot, where that margin is not enough at both ends.

Gate across the reference edge read as a late period
   When div crossed its reference edge at the end of an early start, the gate that spanned the edge closed before the next falling edge and read as a phase error of 210 raw steps at ff_cold, N = 12, so the code jumped about 200 codes for one cycle and lock came 1.11 us after reset release. Until the first closed gate of normal width, a closed gate wider than 96 raw steps is now read as div on its reference edge (minus the set point), and that start locks in 1.00 us. Not using such a gate at all was tried first, and left the ss_hot, N = 12 start with div 0.25 raw step ahead of its reference edge and the code held for 58 cycles, so lock came 1.08 us after reset release.

Trim slope from a two-reading run
   In the Icarus sequencer bench with the ring most of a period on at every release (ss_hot, N = 12), the slow trim window gave two open readings, then seven closed ones. Only the first run was used, and its slope of two readings came out 50% off, so GAINMUL read 177 against 208.5. The longest run of the window is now kept, and GAINMUL reads 221.

Model bench fits
----------------

DAC sweep by DC analysis
   A ``.dc`` sweep of the DAC code failed at its first point, because ngspice applies the reference nodesets only to the operating point, and a loop of ``alter`` and ``op`` fell back to a transient operating point at almost every code (about 4 s a code). vset is now read from a staircase transient of 2 ns a code that starts from the one operating point. Against a 4 ns staircase at tt it differs by at most 0.6 uV (0.002 LSB), and it takes about a minute.

Divider clocked from a source lost the time step
   The output buffer and divider, clocked by a source in place of the ring, stopped with "Timestep too small" at a 5 ps ceiling with trap, and also whenever the source touched a rail of the squarer. The divider deck now takes a 2 ps ceiling with trap damped by ``xmu=0.4``, and a sine that stops 3% short of each rail.

Gate deck lost the time step at ff_cold
   The deck of the reference buffer, gate and GRO that times the gate's delays stopped with "Timestep too small" 65 ps into the run at ff_cold with a 5 ps ceiling. It now takes a 2 ps ceiling at every corner.

Slow bands outran the tuning window
   At tt, band 14 at code 64 runs near 2.2 GHz and gave fewer than six clock edges within 3.5 ns, so its period measure failed. Each tuning point now runs 4.5 ns and times three periods after the first nanosecond, which holds down to about 1.4 GHz.

Slowest band too slow for the tuning run
   After the bank moved down, band 15 at code 64 runs near 1.4 GHz at ss_hot, and the fifth rising edge after the 1 ns settling time did not come within the 4.5 ns run, so the model bench stopped with a failed measure. The tuning runs now last 6 ns.

Measurements
------------

Time-interval error read high over whole ripple periods
   A straight line fitted to edge times over 5 ripple periods takes part of the ripple tone for a frequency error, so a known 2 ps peak-to-peak tone read 2.26 ps. The ripple tone is now fitted beside the line, and the test tone reads 2.00 ps over any window.

Loop bench revisions
--------------------

Fine step for the spur
   A PWL source with a point every 1.25 ps, meant to hold the step fine over the last cycles of the settling run, gave about four time points for every step in a test deck, because ngspice cuts the step to a tenth of the previous one after every breakpoint. An XSPICE triangle source at 800 GHz held the step at 1.25 ps without that cut, but ngspice integrates to first order after each of its temporary breakpoints. In the tt loop the ring ran 1.3% faster from the moment the fine step began (85 ns), the phase error went from 0 to -16 raw steps and the loop had not settled again by 150 ns. The oscillator deck at the preset code gave 4.0001 GHz at a 5 ps trapezoidal step, 4.0052 GHz at 1.25 ps and 4.0503 GHz with the triangle source.

   Three bench-only 50 GHz sines on their own capacitors then held the trapezoidal step near 1 ps through its truncation error. The 0.13% shift between the 5 ps and the fine step remained: in the tt loop, locked from 48.8 ns, the error drifted from 0.07 to -3.07 raw steps after the fine step began at 70 ns, so the loop left its 3-step window and lock_ns was not measured. That run took 45 minutes under a load of about 9 on 8 cores. The whole tt loop now runs at the coarse step and reads the spur there, so the spur at tt is not yet read at a fine step. In the ss_hot run near lock the same sines left a largest step of 1.37 ps in the spur window, so the sines now run at 60 GHz and a spur window with a step over 1.25 ps gives no spur figure.

Ring slope fitted from two refinement points
   The behavioural ring of the settling run took its slope on the rail from the preset and the last refinement point, which can be one code apart (0.24 mV on the rail), so the slope was undefined. The slope now comes from the band's fit point nearer the preset, at least 32 codes away.

Cycle count near lock at ss_hot
   In the ss_hot transistor run from 6 raw steps late (50 GHz sines from 35 ns), the loop settled at 32.8 ns, and the 10 reference cycles that follow held one oscillator cycle more or fewer than 160 (count_error 1). Over those cycles the phase error moved from 0.5 to -2.4 raw steps of 38.4 ps, as the ring sped up when the fine step began. In the next ss_hot run (60 GHz sines from 36 ns) the error moved from 2.64 raw steps at the settling edge (36.96 ns) to -1.08 ten cycles later, which is 3.7 steps of 33.6 ps, or 125 ps. That is half of the 250 ps oscillator period, so an oscillator edge crossed the end of a count window that is fixed to the reference, and the count read 161 although no cycle was lost. The window began where the phase was still settling. The count now covers the first 10 of the last 16 reference cycles of the run, in lock, and no run uses the fine step.

Bare supply network at the IP's pin
   With vdd fed through 1 nH and 0.5 ohm and no decoupling inside the IP, the supply at the vdd pin swung 84 mV peak-to-peak over the 16 cycles in lock of the ss_hot transistor run, and 24.5 mV in the ss_hot settling run, where only the DAC and regulator are transistors. The damped decoupling cell is not in this branch.

Spur window still settling at tt
   With the integral gain at Kp/64 and the code loaded a cycle after its sample, the tt loop from 12 raw steps late is within 3 raw steps from 52.9 ns but still drifts by about 2 raw steps up to 133 ns, the end of the whole transistor run. The spur's 16 cycles then hold part of the settling, and the fref/2 reading is -28.6 dBc against -46.7 dBc at fref. The logic's lock flag, whose 32-cycle count ends near 180 ns, cannot rise within the run either, so lock_ns is read from edge times. A 250 ns run of the same bench, made outside CI, raised the lock flag at 224.9 ns and read -33.7 dBc at fref/2 over 48 cycles, so the tone is not the settling alone. Not mended.

Runs near lock too short for the spur
   At ss_hot and ff_cold the transistor run from 6 raw steps late settled at 37 and 41 ns, which left 14 whole reference periods before its end at 100 ns, so no spur was read there. The run now starts 5 raw steps late at the coarse step and its end is sized from the model's settling. At ss_hot it settled at 89.0 ns, and with 6 cycles of margin it ended at 148.9 ns, which again left 14 periods (count_error 0 and correction_sign 1 from the same run). The margin is now 12 cycles, which ends the ss_hot run at about 173 ns, and that run has not been made yet.

Preset from the model's cold start 0.55% fast
   The first loop bench run that took its preset from the model's cold start at tt locked the model at band 5, code 584, where the oscillator on transistors ran at 4.0219 GHz (5470 ppm fast). The DAC table came from a staircase of 2 ns a code, and after the major carry at code 512 vset is still 4.4 mV high 2 ns later and settled within 0.05 mV only after 8 ns (DAC deck at tt), so code 512 read about 17 LSB high and the fitted curve between codes 512 and 767 bent. The model's own step run from code 584, with that table mended by hand, swung to -11 raw steps and had not settled after 63 cycles. The staircase of the loop bench's fits now holds every code that ends a carry of three or more bits for 8 ns, and the cold start at tt locks at code 567.

Residual of the preset on transistors
   At the cold start's preset the whole analog macro runs 2481 ppm slow at tt (band 5, code 567) and 2636 ppm slow at ss_hot (band 2, code 460). In the macro the supply network drops vdd by 1.1 mV at 2.2 mA, and vset, which follows vdd, sits 0.8 mV under the DAC table (0.48753 V against 0.48833 V at tt), which accounts for about 0.15%. The rest comes from the tuning runs (ideal supply, the divider as 3 fF) and the straight lines between tuning codes. The preset is not refined, so the loop starts with that frequency error as well as the 12-step phase error. Not mended.

Run near lock ended before its spur window
   At ss_hot the run near lock was sized from the model's settling at the preset code (cycle 8 from 5 raw steps late), so it ended at 128.9 ns, but on transistors the loop settled only at 89.0 ns, because its integral path had to make up the preset's residual of -2636 ppm. Only 8 reference periods followed, and the run gave no count, spur, supply or power figure. The run is now sized from the model at the code where its ring runs at the measured frequency of the transistor preset.

Model against transistors on the 12-step start
   ``loop.step_error_pct`` needs the model and the transistors within 20% of the 12-step start on every cycle. Three comparisons were made.

   With the model at the cold start's own preset, the gap was 30.57% at tt (3.67 raw steps at cycle 40, whole transistor run) and 28.15% at ss_hot (3.38 steps at cycle 10, settling run), because the model's ring starts at 4.0 GHz and the transistors' 0.25% slow.

   With the model's code moved so that its ring starts at the measured frequency of the transistor preset (code 561 at tt, 455 at ss_hot), the same runs gave 21.09% at tt (2.53 steps at cycle 23) and 36.23% at ss_hot (4.35 steps at cycle 28). At tt the model follows the initial ramp within a step, but the transistor error alternates by about 0.6 raw steps from cycle to cycle, the pattern of the fref/2 tone, which the model does not carry. At ss_hot the settling run overshoots to -3.8 raw steps where the model stays above zero, so its loop gain is higher than the model's.

   With seven tuning codes a band in the fits (384 and 640 added), meant to give the cold start and the gain trim the local slope, the tt cold start locked at code 565 with GAINMUL 92, and the transistor preset ran 3428 ppm slow instead of 2481. The model at that preset's frequency settled within 3 raw steps only after cycle 30 and stayed near 2.3 steps until cycle 45, so the lock flag would have come near 300 ns, and the run was stopped and the fits taken back to five codes. Not mended: the gap is set by the preset's residual, which the bench does not refine, and by the cycle-to-cycle alternation of the transistor loop.

Block benches
-------------

DAC sweep operating points
   Each ngspice ``op`` starts from scratch and reached its solution only through gmin stepping, about 0.2 s a code, and a failed op fell back to a transient op of about 25 s. A dc sweep cannot step the code, because Newton fails where a bit inverter crosses its threshold. The sweep now alters the bits in place, starts in gmin stepping (``noopiter``, ``gminfactor=3``) and solves a code whose op fails again in a run of its own with the references preset.

DAC sweep handed a path for the netlist
   The dco bench passed the path of the cells to the DAC sweep, which expects their text, so the sweep found no dac subcircuit and the whole bench failed at every corner in the first full run. The bench now reads the file first.
