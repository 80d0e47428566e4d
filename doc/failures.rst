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
   The dco bench then read 0.62 ps at ss_hot and 3.0 GHz, with about 19 ps of the delay on vdd (restorer 4.6 ps, predriver 5.7 ps, fabric driver 8.7 ps). A rising edge on vdd moves most with the supply, and the osc rising edge passed two of them. A 72-fin driver behind a 32-fin predriver gave 0.56 ps. Moving one inversion onto the ring rail (a second squarer stage) and driving both drivers from the restorer removed the predriver, and gave 0.44 ps with 20 fins in the restorer and 48 in the driver. With 28 and 72 fins and a 16 fF coupling capacitor the buffer moves 0.32 to 0.33 ps at ss_hot, 0.23 to 0.25 ps at tt and 0.17 to 0.18 ps at ff_cold (3.0, 3.5 and 4.0 GHz at ss_hot, 3.0 and 4.0 GHz elsewhere, read over 20 ns of ripple in a shortened copy of the dco bench's ripple deck, transistors). The second squarer stage is a NOR with restart, so the coupling capacitor is static in restart and the park device needs no strength against a running ring.

Rail still settling in the ripple runs
   The first ripple runs read 5.8 ps of time-interval error at ss_hot and 3.0 GHz, while the rail carried only 0.08 mV of the 100 MHz tone. The rail was still settling from the kicked start (0.37 mV between 10 and 30 ns), because the regulator only sources. The time-interval error is now read from 30 ns.

Supply pin ripple grew with the larger buffer
   With the restorer and predriver enlarged, vdd at the IP's pin moved 8.47 mV peak-to-peak at tt and 4.0 GHz behind 1 nH and 0.5 ohm (dco bench), against 7.78 mV before and the 8 mV that a 692 to 700 mV window allows. The edge currents of the buffer flowed through the 4.5 ohm damping resistor, which was the only path at 4 GHz and above. A bare 20 pF now takes those currents, and 80 pF with 3.9 ohm damps the resonance with the package (peak of 5.2 ohm near 560 MHz, against 5.9 ohm before). The supply at the pin then moves 0.90 mV peak-to-peak with the new buffer (ripple and park decks of the dco bench run alone through benches/supply_ripple.py at tt, band 5, code 574, transistors).

GRO counter lost a held count
   The weak keepers held each ripple-counter stage only while its clock was low, so a count held with the clock high flipped after about 40 ns at ss_hot. Every stage is now a static master-slave toggle flop in clocked-inverter form, which holds on either clock level. Its full carry takes about 91 ps at ss_hot (126 ps with doubled wire loads) from the rise of the stage-0 copy, so strobe gained two stages and now rises 154 ps after en falls at ss_hot (210 ps with doubled wires).

GRO raw step out of range with doubled wire loads
   With 1-fin ring devices the wire capacitance was about half of each ring node, and the step at ss_hot went from 38.3 ps to 56.6 ps with doubled wires while ff_cold sat at 19.3 ps. Six fins on every ring device, slvt inverters at 96 nm and sram gating bring the free-running step to 20.0 ps at ff_cold, 33.7 ps at ss_hot and 37.6 ps at ss_hot with doubled wires. The gating now loads en with 84 fins, so the block buffers en with an even chain of its own.

Held ring nodes drifted to mid-rail
   With the six-fin ring a node held low rises about 1 mV/ns at ss_hot and settles near 0.36 V after about 430 ns, because more leakage flows into the floating node than out of it. Over a 4 ns hold the drift is 2.3 mV at ss_hot and at ff, 0.735 V, 125 C. Over a long rest it would clock the counter through the stage-0 copy, so that copy is now a latch that is open only while the ring runs.

Held ring nodes reached the tap thresholds in a long rest
   A 1 us hold deck stopped with a time step too small near 450 ns at ss_hot. The drift is real. With the ring held in its state 0 from an operating point (block deck at ss_hot, no gate), every node held low rose by about 1.1 mV/ns, to 0.29 V at 318 ns, 0.45 V at 568 ns and 0.60 V at 818 ns, while the nodes held high stayed within 6 mV of vdd. No sizing of the gating devices can hold both states, because the gating device limits the leak toward either rail. A rest timer (1 Mohm into 40 fF, cleared by every gate) now turns on a keeper on each ring node, driven by that node's own tap, 18 to 40 ns into a rest. Keepers driven from the ramp itself moved the half-switched node of every 3.8 ns rest and raised the hold loss at ss_hot from 0.021 to 0.051 raw step, so two inverters now square the ramp.

Hold deck without an operating point
   With five GRO instances (three held counts and the two hold-loss instances) the operating point failed at tt in gmin and source stepping, while each instance alone converged in about 3 s, so the hold loss went into a deck of its own. At ff_cold (-40 C) neither deck finds an operating point, even with one instance or with ten times the iteration limits. Started with ``uic`` from the same initial state, the hold deck ran at ff_cold and no word changed, but the node next to rise began at 0.34 V in place of 0 V, so the held state is not the one set and that run is not used. Not mended: the rows of both decks are not measured at ff_cold. A probe of the hold deck run directly in ngspice at ff_cold (schematic) repeated the ``uic`` start. With only the deck's own initial state, every ring node held low sat at 0.340 V and every one held high at 0.725 V when the first words were read (0.9 ns), because the nodes without an initial value start at 0 V. The probe then set all 571 node voltages of a tt operating point of the same deck (its transient operating point, scaled by vdd/0.7) and started with ``uic``. ring0 rose to 0.26 V within 10 ps and fell back, and at 0.9 ns every ring node of the three instances was within 4.2 uV of its rail and the words read 1962, 1322 and 682, the counts that the deck sets. Over the first 1 us hold no word changed and the ring nodes moved by less than 5 uV. The run then stopped with a time step too small at 1006.8 ns, 4.6 ns after the short gate, with 40 GHz and with 48 GHz step sines alike, so the second hold and the rows are still not read. The list of node voltages is tied to the present netlist and is not in either deck. Breakpoints every 2 or 5 ps around the strobe edge lost the time step at tt, where a 5 ps ceiling did not, so both decks bound the step with 40 GHz sines on their own capacitors only around edges and gates.

GRO hold loss over the rest of lock
   The gro_hold_loss deck compares the phase of two GRO instances after five rests of 3.8 ns and of 0.3 ns between identical gates, so start and stop asymmetry cancels. At ss_hot the held GRO gains phase over each 3.8 ns rest, against the 0.005 raw step that the running sum allows. The circuit of the first closed loop, without keepers, gave 0.021 raw step. With the keepers in place but never turned on (a patched copy of the block) it gave 0.025, so the keepers' own load and leakage add about 0.004. Three changes were tried in the same deck at ss_hot. Keepers driven from the rest ramp itself gave 0.051, also 0.050 at ss, 0.735 V, 125 C and 0.040 at ff, 0.735 V, 125 C (0.001 at tt). Headers at twice the length on top of that, which halve their leakage, gave 0.051 with the step at 37.7 ps, so header leakage does not set the loss. Keepers behind two inverters gave 0.028, 0.032 at ss, 0.735 V, 125 C and 0.020 at ff, 0.735 V, 125 C. Not mended: the mechanism that remains is not found.

Running sum of the GRO drifted by a fixed amount each gate
   In the tdc bench at tt the code of every ramp gate read 0.28 to 0.36 raw step (7.3 to 9.5 ps) short of the input time at the gate pins, so the running sum drifted to 17.9 and 23.8 raw steps over 64 gates (seeds 1 and 2). en rises through one side of the gate's XOR and falls through the other, so the ring runs shorter than the input time, and the difference changes with mismatch by about 0.08 raw step between seeds. Swapping ref and div cancels the mismatch of the two input paths only. The enable paths are now matched (see GRO TDC bench below).

Transient stopped in the tdc bench
   ngspice stopped with a time step too small on the tdc deck at step ceilings of 10 ps and more, both on input edges and just after a gate where nothing switched, with a 10 fF input capacitance and with the gear method too. A ceiling only inside the gates could not be used, and every run took 5 ps (4 ps at the fast process), which made the bench about 13 CPU minutes a seed at tt. The bench now holds the fine step in windows instead (see GRO TDC bench below).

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

DAC glitch at the major carry
   Transients of the DAC schematic at tt, made outside CI with the DAC and load of the model bench's deck stepped at 8 ns a code over codes 440 to 599 in both directions, read vset 236 LSB high 0.5 ns after the step from 511 to 512, decaying with about 0.55 ns. The glitch areas are 217 LSB ns for that step, -52 LSB ns for the step back, and 16 to 33 LSB ns across each 16-code boundary from 447 to 592, against a median of 2 LSB ns. A test build of the model that adds the area of each code step as a vset offset held for one reference cycle (a step of several codes takes the sum of its single steps), with the settled DAC readings, gave ``jitter_simulated_ps`` of 3.47, 3.28 and 3.77 ps at N = 12, 14 and 16 on the tt transistor fit (3.49, 3.26 and 3.81 ps at seed 2). With band 9 moved down by 1.14%, so that the cold start at N = 12 locks at code 508 and the dither crosses 512, it gave 48.9 ps (49.0 ps at seed 2) against a linear estimate of 3.34 ps, ten times the 5 ps limit of the specification. The design therefore meets the jitter limit at the codes that the tt cold starts reach, but misses it wherever the locked code sits next to the major carry, and the jitter row, read at N = 14, does not catch that. The deck drives every bit through 2 kohm with 50 ps edges at the same instant, so the glitch of the real register outputs may differ. Mended in the DAC since (see DAC carry glitch of the binary ladder, under Error control). The sequencer still keeps the start code away from 512 (see Locked code next to the major carry under Logic).

Logic
-----

Locked code next to the major carry
   The band search picks the band whose frequency at code 512 is nearest the target, so a locked code within a few codes of the DAC's worst carry was common. Before this change the model's cold starts locked at codes 512 to 527 in five of the nine starts on the logic bench fits, and at 496 (tt, N = 12) and 541 (ff_cold, N = 14) on the transistor fits of the model bench (``rovic_model cold``). A code search that ends in either 32-code bin next to 512 now reads the neighbouring band at the guard edge and, if the target lies beyond it, searches that band's half of the window. The same starts now lock at least 31 codes from 512, and a move adds 31 to 67 reference cycles, so the slowest start on the logic bench fits locks 1.20 us after reset release (ss_hot, N = 12). The guard acts only at calibration. Not mended: the code can drift to 512 over temperature in lock, which the rail rule does not catch, and bands closer than about 64 codes or farther apart than about 220 leave the code where it was.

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

Bandwidth over 10 MHz at the high end of the trim tolerance
   With GAIN 30 the ``model`` bench on transistor block fits at ss_hot gave 10.17 MHz at 1.15 of the trimmed gain for N = 14, where the trim landed higher than at N = 12 and 16 (8.27 MHz at the trimmed gain), while ff_cold gave 5.34 MHz at 0.85 of it. The bench printed both ends only beside the rows, so the rows read the trimmed gain alone and passed. The rows now take the figure nearest a limit over N = 12, 14 and 16 at 0.85, 1 and 1.15 of the trimmed gain, and GAIN defaults to 29. On the same three fits (``rovic_model loop``) that gives 5.18 to 9.75 MHz and at most 1.26 dB of peaking.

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

DAC table read before the code settled
   The DAC sweep reads vset 1.98 ns after each step of its 2 ns staircase. After a step that flips several bits the ladder has not settled by then, so the tt fit holds code 512 21 LSB high, codes 560, 568 and 584 2.3 to 3.3 LSB low and the other multiples of four near them about 0.9 LSB low. The DAC runs of the entry on the glitch at the major carry read the table's values within 0.5 LSB 1.98 ns after each upward step from 500 to 599, and a monotonic ladder 8 ns after each step from 441 to 599, with steps of 1.00 to 1.21 LSB. In the model the delta-sigma dither moves the code across these codes, so the event-driven run takes their errors as unshaped code noise, and ``jitter_simulated_ps`` read 20.35, 3.90 and 5.54 ps at N = 12, 14 and 16 against 3.38, 3.22 and 3.20 ps from the linear estimate. Code 512 is also a tuning code, so its reading moves the rail against vset over the codes around it. The loop at N = 12 locked at code 510 with the fitted table and at code 492 with the settled readings. Not mended. The sweep needs at least 5 ns a code, where the worst step is within 0.1 LSB.

Measurements
------------

Time-interval error read high over whole ripple periods
   A straight line fitted to edge times over 5 ripple periods takes part of the ripple tone for a frequency error, so a known 2 ps peak-to-peak tone read 2.26 ps. The ripple tone is now fitted beside the line, and the test tone reads 2.00 ps over any window.

Simulated jitter read tones low
   The event-driven jitter was integrated as a power law drawn between the bins of a Hann-windowed spectrum, which read a 3 ps tone at 10.3 MHz as 1.87 ps rms against 2.12 ps. The bins are now summed, each weighted by its share of the band, and the test tone reads 2.12 ps. The noise-like figures of the tt transistor fit moved by less than 1%.

DAC line counted a plain quantizer
   The linear estimate took the DAC code error as one LSB squared over 12, first-order shaped. The logic's modulator adds a whole LSB of dither ahead of its quantizer, which doubles that to one over 6, so the DAC line was 3 dB low. A short script of the modulator's arithmetic, run outside CI with a slowly moving fraction, gave a code error variance of 0.333 LSB squared against 1/3 expected for the shaped 1/6. The line now uses 1/6. ``jitter_dac_ps`` then reads 0.53 to 0.73 ps on the three hand-written fits and the tt transistor fit, and ``jitter_ps`` on the tt transistor fit rose by 0.03 ps at each N.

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

Tone at fref/2 from the proportional path
   In lock the code moved by 1 to 3 codes from one cycle to the next, and the whole tt transistor loop read its spur at fref/2. The model's ``spur`` mode on ``fit_tt.txt`` at N = 16 (noiseless, 64 windows of 16 cycles) gave -44.9 dBc in the worst window and -52.6 dBc as the power mean, about 16 dB under the transistor figure, so the model shows the tone but not its level. Test builds of the logic with one candidate switched off at a time gave, worst and mean: -41.8 and -50.1 dBc without dither, -43.2 and -49.1 dBc with the fraction rounded in place of the modulator, -44.3 and -54.6 dBc with equal ref and div gate delays, and -40.2 and -46.4 dBc with the 7 ps difference of the transistor gate. The modulator is therefore not the cause, while the GRO's shaped quantization and the swap-alternating gate offset both reach the code through the proportional gain.

   The proportional path now adds the product of the previous cycle, which puts a zero at fref/2 and leaves the integral path as it was. The model then gives -45.6 and -56.4 dBc at tt, -51.0 and -58.8 dBc at ss_hot, -51.3 and -57.5 dBc at ff_cold, and -48.2 and -57.6 dBc with the 7 ps gate difference. The extra half cycle of delay raised the bandwidth at 1.15 of the trimmed gain to 10.28 MHz at tt and N = 12, so GAIN now defaults to 30, which gives 5.28 to 9.84 MHz and at most 1.27 dB of peaking over the three fits and modes. The tt transistor loop (``signoff sim signoff/rovic.toml loop --corner tt``) then read -41.93 dBc at fref/2 and -50.53 dBc at fref over 20 cycles from 53.0 ns, against a floor of -74.46 dBc.

   On the fit that the model bench made from transistor block runs at tt (gate paths 34.4 and 27.3 ps, 1.8 MHz a code), the model gives -38.6 and -46.4 dBc at fref/2 before the change and -40.4 and -46.9 dBc after it, close to the transistor figure. A test build with the fraction rounded in place of the modulator still gives -39.9 and -45.4 dBc there with equal gate delays, while the code moves by one LSB. What remains at fref/2 is therefore the code stepping between two adjacent codes, about 0.9 MHz either side at 4.0 GHz. A modulator with a zero at fref/2 (error fed back two cycles later) gained only 1.4 dB in the mean there and raised the simulated jitter from 5.5 to 6.7 ps, so it was not kept.

Runs near lock too short for the spur
   At ss_hot and ff_cold the transistor run from 6 raw steps late settled at 37 and 41 ns, which left 14 whole reference periods before its end at 100 ns, so no spur was read there. The run now starts 5 raw steps late at the coarse step and its end is sized from the model's settling. At ss_hot it settled at 89.0 ns, and with 6 cycles of margin it ended at 148.9 ns, which again left 14 periods (count_error 0 and correction_sign 1 from the same run). The margin is now 12 cycles, which ends the ss_hot run at about 173 ns, and that run has not been made yet.

Transistor loop at a stale proportional gain
   The cosimulation wrapper of the ``loop`` bench wrote GAIN = 31 into the logic before track mode, a value left from before the two-tap proportional path, while the model runs at the logic's reset value (30, now 29). The transistor runs and the settling runs of every loop bench figure before this change therefore ran about 7% above the model's loop gain, which the model agreement row then read as a gap. The wrapper no longer writes GAIN.

Near-lock run stopped at ff_cold
   At ff_cold the transistor run near lock stopped with a time step too small at 17.96 ns, about 80 ps after a div edge and 50 ps after en fell, at the 4 ps ceiling (a fifth of the 20 ps raw step). The same deck ran past that point at a 3 ps ceiling and failed at once with gear integration. A 3 ps ceiling throughout would cost a third more time, so at the fast process a window from 0.1 ns before each reference edge to 0.9 ns after it carries three bench-only 48 GHz sines on their own capacitors, which hold the step near 3 ps there through the truncation error, as in the ``tdc`` bench. The deck cut at 19 ns then ran through.

Preset from the model's cold start 0.55% fast
   The first loop bench run that took its preset from the model's cold start at tt locked the model at band 5, code 584, where the oscillator on transistors ran at 4.0219 GHz (5470 ppm fast). The DAC table came from a staircase of 2 ns a code, and after the major carry at code 512 vset is still 4.4 mV high 2 ns later and settled within 0.05 mV only after 8 ns (DAC deck at tt), so code 512 read about 17 LSB high and the fitted curve between codes 512 and 767 bent. The model's own step run from code 584, with that table mended by hand, swung to -11 raw steps and had not settled after 63 cycles. The staircase of the loop bench's fits now holds every code that ends a carry of three or more bits for 8 ns, and the cold start at tt locks at code 567. The model bench later moved to a DC sweep by continuation, while the loop bench keeps this staircase, so the two benches fit the same DAC differently (up to 1.3 LSB near code 60, 0.05 to 0.37 LSB at the presets). A change of the loop bench to the model bench's DC sweep kept every preset band and code but moved GAINMUL from 96 to 98 at tt and from 59 to 58 at ff_cold, and the full run of that commit (48e81b4) read the model agreement at ff_cold as 22.26% against 16.07%, over the 20% of the row. The change was taken back. Not mended: the agreement at ff_cold moves by 6 points for one step of GAINMUL, which needs its own study before the two sweeps can be made one.

Residual of the preset on transistors
   At the cold start's preset the whole analog macro runs 2481 ppm slow at tt (band 5, code 567) and 2636 ppm slow at ss_hot (band 2, code 460). In the macro the supply network drops vdd by 1.1 mV at 2.2 mA, and vset, which follows vdd, sits 0.8 mV under the DAC table (0.48753 V against 0.48833 V at tt), which accounts for about 0.15%. The rest comes from the tuning runs (ideal supply, the divider as 3 fF) and the straight lines between tuning codes. The preset is not refined, so the loop starts with that frequency error as well as the 12-step phase error. Not mended.

Run near lock ended before its spur window
   At ss_hot the run near lock was sized from the model's settling at the preset code (cycle 8 from 5 raw steps late), so it ended at 128.9 ns, but on transistors the loop settled only at 89.0 ns, because its integral path had to make up the preset's residual of -2636 ppm. Only 8 reference periods followed, and the run gave no count, spur, supply or power figure. The run is now sized from the model at the code where its ring runs at the measured frequency of the transistor preset.

Model against transistors on the 12-step start
   ``loop.step_error_pct`` needs the model and the transistors within 20% of the 12-step start on every cycle. Three comparisons were made.

   With the model at the cold start's own preset, the gap was 30.57% at tt (3.67 raw steps at cycle 40, whole transistor run) and 28.15% at ss_hot (3.38 steps at cycle 10, settling run), because the model's ring starts at 4.0 GHz and the transistors' 0.25% slow.

   With the model's code moved so that its ring starts at the measured frequency of the transistor preset (code 561 at tt, 455 at ss_hot), the same runs gave 21.09% at tt (2.53 steps at cycle 23) and 36.23% at ss_hot (4.35 steps at cycle 28). At tt the model follows the initial ramp within a step, but the transistor error alternates by about 0.6 raw steps from cycle to cycle, the pattern of the fref/2 tone, which the model does not carry. At ss_hot the settling run overshoots to -3.8 raw steps where the model stays above zero, so its loop gain is higher than the model's.

   With seven tuning codes a band in the fits (384 and 640 added), meant to give the cold start and the gain trim the local slope, the tt cold start locked at code 565 with GAINMUL 92, and the transistor preset ran 3428 ppm slow instead of 2481. The model at that preset's frequency settled within 3 raw steps only after cycle 30 and stayed near 2.3 steps until cycle 45, so the lock flag would have come near 300 ns, and the run was stopped and the fits taken back to five codes. Not mended: the gap is set by the preset's residual, which the bench does not refine, and by the cycle-to-cycle alternation of the transistor loop.

Model agreement read against a different start
   With the logic's GAIN in the transistor runs equal to the model's (29), the row's comparison at tt gave 21.44% (2.57 raw steps at cycle 24) with the model at the preset code, and 12.21% with the model moved to the code where its fitted ring runs at the measured frequency of the transistor preset (``signoff sim -j 1 signoff/rovic.toml loop --corner tt`` on commit 541894f). The transistor loop starts with the preset's residual (-1510 ppm at tt) as well as the 12-step phase error, while the model at the preset code starts without it, so the first comparison answers two different starts and counts the residual, which the bench prints on its own as ``preset_error_ppm``, a second time. The row now reads the comparison from the same start, and the model at the preset code is printed beside it as ``preset_step_error_pct``. At ss_hot the two read 9.66% and 18.63%.

Settling run less damped than the model at ss_hot
   The ss_hot settling run (DAC and regulator on transistors, the rest fitted stand-ins) overshot to -4.8 raw steps with the code falling from 497 to 463, where the model overshot to -1.33, so ``step_error_pct`` was 29.12 (3.49 steps at cycle 28) and ``matched_step_error_pct`` 45.69 (run m1_loop_ss_hot). The entry above read this as a higher loop gain in the transistors. It is not: the code moved as in the model (469, 482, 494, 496 over cycles 2 to 4, the same Kp), but in that run vreg followed vset with a pole near 14 MHz (half its 6.3 mV swing in about 8 ns) where the fits give 57.5 MHz, and fell at about 0.1 mV/ns where the fits give 2.9, so at 90 ns the rail was still 4 mV above its target, some 50 ns after the code had turned down. The stand-in ring draws no current from the rail, so the regulator carried only its bleed current, while in the block fits the transistor ring and output buffer draw 126 to 166 uA from it around the preset (tuning points of band 2 at codes 256 and 512); 166 uA on the 50 pF of the rail is the fitted 3.3 mV/ns. The model's step run with the pole at 14 MHz overshot to -2.4 and a fall of 0.12 mV/ns set the gap to 75%, so the model follows the regulator it was fitted on. In the whole tt transistor run, whose ring loads the rail, the model agreed within 18.63% (run m1_loop_tt), and the near-lock ss_hot transistor run does not overshoot.

   Fix: the stand-in ring now draws the mean rail current of the transistor ring and output buffer, a line through the preset band's two tuning points around the preset code (``rail_load`` in benches/loop.py, 125.8 uA at 0.3942 V and 0.689 mA/V at ss_hot), with a test. With that load the stand-in's rail at the preset sits at 0.4420 V, where the transistor preset's rail was (0.4559 V unloaded). A copy of the old settle deck with the load and ``ring_vmid`` moved by hand gave no overshoot and 7.37% against the model at code 464. The loop bench at ss_hot (worktree h-agree, ``signoff sim -j 1 signoff/rovic.toml loop --corner ss_hot``, 15.8 minutes) then gave ``step_error_pct`` 15.84 (1.90 steps at cycle 17), ``matched_step_error_pct`` 12.04, ``settle_ns`` 64.69 (168.65 before) and ``lock_ns`` 192.71 (the lock flag never rose before). The settling run now reaches -0.13 raw steps at most, and the gap left is the preset's residual (-2264.9 ppm), which the model at code 469 does not have.

Ideal TDC in the ss_hot and ff_cold settling runs
   The settling run at ss_hot and ff_cold stands in the reference buffer, the gate and the GRO as well as the ring, buffer and divider, so its TDC is an ideal integrator with no hold loss, no enable offset and no misread, and lock_settle and model_agreement there compare the model with another model. Beside it a transistor run near lock gave the count and the spur.

   A run from 12 raw steps late with only the ring, output buffer and divider stood in now replaces the run near lock. Its ring is a phase model fitted to two transistor oscillator runs around the preset code, the buffer turns the phase into a sine on clk_out, and the divider's div is a sine of the divided phase, so lock_count, lock_sign and ref_spur at those corners come from a loop closed on the schematic reference buffer, gate, GRO, DAC and regulator. lock_settle and model_agreement still come from the settling run (next entry).

DAC carry glitch in the phase-model run
   In the phase-model run at ff_cold (``signoff sim signoff/rovic.toml loop --corner ff_cold`` on the bench of commit ead3ae4, run to 270 ns) the code rose from 473 to 484 and came back through 480 and 479. Each step between 479 and 480, a carry of six bits, moved vset by +13 mV (down) or -10 mV (up) for about 2 ns, so the phase error fell by 2.6 raw steps in one cycle at cycles 14 and 16. The model has no glitch, so the comparison with the model's ring scaled to the run's start frequency read 26.07% (3.13 raw steps at cycle 16) against 20%, and 25.26% with the model moved to the whole code 471. The behavioural settling run crosses the same carry with the same transistor DAC, and there the scaled comparison read 24.89% and the whole-code comparison 23.97% at code 471, 15.47% at 472 and 17.36% at 473, so one code of the model's start moves the figure across the limit. At ss_hot the scaled comparison with the phase-model run read 9.05%.

   The DAC's glitch is mended since (see DAC carry glitch of the binary ladder, under Error control), and the runs above have not been made again on it. At the time the row kept the whole-code comparison with the settling run, which read 16.1% at ff_cold in the last full run, and the scaled comparison was printed beside it. The fix is the DAC's own (thermometer-coded upper bits or matched switch timing, Design review M5), or a glitch term in the model fitted from the DAC's transistor runs.

Stand-in divider stopped at its first time point
   The first phase-model divider divided the phase by a node that held N. Under uic that node starts at zero, so the first Newton iteration divided by zero and the run stopped with a time step too small at its initial time point. N is now written into the expression from s0 and s1.

Loop bench over its minutes
   In the run of ``.ci/run`` on commit 1e76b57 the ``loop`` bench was the longest path of the sign-off: 62.9 minutes at ff_cold, of which the transistor run near lock took 52.0, and 48.9 at tt, of which the whole transistor loop took 38.6. The whole macro costs about 8.6 CPU seconds a simulated nanosecond. A 14 ns oscillator run of the whole macro at tt took 4167 time points (3.4 ps on average under a 4.6 ps ceiling) and 16158 Newton iterations, with 89% of its time in loading the devices. A reltol of 2e-3 or an abstol of 1e-10 saved 9% and 3% of the iterations, trtol = 20 changed nothing, Gear integration moved the ring by 1830 ppm, and a 10 ps ceiling lost the time step, so none was taken.

   Fix: at ss_hot and ff_cold the phase-model run (above) replaces the transistor run near lock and ends at 200 ns. The same 14 ns oscillator run with the phase-model ring, buffer and divider takes 3376 time points and 12407 iterations, and the GRO, gate, DAC and regulator set its step. At ff_cold the windows of 48 GHz sines around every reference edge hold the step near 0.94 ps for 1 ns of every cycle, so that run still takes about 45 CPU minutes for 270 ns (1.08 ps median step, 124283 time points). The tt block fits take four workers and the other corners two. In the run of ``.ci/run`` on a clean clone of commit 7b70cc1 the bench took 44.5 minutes at tt (the whole transistor loop 36.3), 25.4 at ss_hot and 48.2 at ff_cold, and the whole run 69 minutes against 79. It is still over its minutes: the tt loop alone is over 30, the ff_cold windows cost most of that corner's run, and the run used 490 CPU minutes on 8 cores, so the other long benches must shed CPU as well.

Coarser fine step at ff_cold stopped the phase-model run
   With the sines of the reference-edge windows at 16 GHz in place of 48 (step near 2.9 ps in place of 1.2 ps inside the windows), the ff_cold phase-model run (``signoff sim -j 1 signoff/rovic.toml loop --corner ff_cold``) stopped with a time step too small at 41.32 ns, 85 ps after a div edge and 53 ps after en fell, as strobe rose, where the near-lock run had stopped at the 4 ps ceiling. Up to there it took 1132 time points a reference cycle against 1836 at 48 GHz. A shorter tail on the same windows was not tried, because div lags ref by 160 to 410 ps over the run and the word latches up to 125 ps after en falls, so a window fixed to the reference edge needs about 0.7 ns after it.

   Fix: at ff_cold only the first reference edge keeps its fixed window, and every later cycle holds 60 GHz sines from each rise of div and each fall of en until 250 ps after it, read from the run's own nets through bench-only high-pass copies (``close_windows`` in benches/loop.py). The step after en falls stayed at most 1.39 ps (1.24 ps before), the run went through with 63412 time points against 91895, and the bench took 23.0 minutes against 31.3 in the same setting (phase-model part 16.3 against 24.7). The windows move the phase-model loop's own path: the spur read -42.70 dBc against -46.58 dBc (floor -85.28 against -74.37 dBc), the count and sign stayed at 0 and 1, the run's own settling moved from 60.92 to 68.92 ns, and its lock flag, which no row reads, no longer rose before 200 ns (192.94 ns before).

Block benches
-------------

DAC sweep operating points
   Each ngspice ``op`` starts from scratch and reached its solution only through gmin stepping, about 0.2 s a code, and a failed op fell back to a transient op of about 25 s. A dc sweep cannot step the code, because Newton fails where a bit inverter crosses its threshold. The sweep now alters the bits in place, starts in gmin stepping (``noopiter``, ``gminfactor=3``) and solves a code whose op fails again in a run of its own with the references preset.

DAC sweep handed a path for the netlist
   The dco bench passed the path of the cells to the DAC sweep, which expects their text, so the sweep found no dac subcircuit and the whole bench failed at every corner in the first full run. The bench now reads the file first.

DAC sweep by continuation through a bit's threshold
   A ``.dc`` sweep of a code source, with each bit pin driven by a bench source from it, fell back to gmin stepping at every code, because a whole bit swing in one step leaves Newton to jump the bit inverter and the leg switches at once (0.6 s a code, slower than an ``op`` of its own). With the bit swing cut into quarters or 22 mV steps it still fell back at most codes, because the inverter flips within about 3 mV. The codes are now visited in Gray order, so one leg switches at each step, each bit's threshold is found first from a sweep of that bit alone, and the moving bit crosses 12 mV either side of it in 3 mV steps (16 points a code). One sweep of 1024 codes takes about 65 s at tt, against about 190 s for an ``op`` per code, and at tt the two give the same vset within 1e-5 LSB at codes 0, 1, 127, 128, 255, 256, 511, 512, 683, 767, 1022 and 1023.

Bit threshold read from the largest vset step
   The threshold sweep first required one 2 mV step to hold half of the bit's vset swing. At ss_hot vset dips while both switches of the leg conduct, the largest step held 0.54 of the swing for one seed, and the bench stopped. A quarter of the swing is now required.

DAC output noise, three more attempts
   A breakdown of the ``dac_noise`` deck at tt puts 3.6 nV/rtHz at vset from the ladder (mostly the last leg and rung), 2.7 from the two follower input pairs and loads, and 0.8 from the 200 kohm filter resistors, so 4.7 in all, largest at 1 MHz. Each attempt below changed a copy of the DAC and ran the ``dac_noise`` deck at tt and ss_hot (4 nV/rtHz allowed). Follower tails and pairs 2.5 times larger gave 4.15 and 5.39. With that, a 400 ohm unit and every ladder switch twice as wide gave 3.26 and 4.29, but the smallest step of the nominal sweep at ss_hot fell from 0.67 to 0.31 LSB, because the references' output resistance weighs twice as much against the ladder. Twice the second filter capacitors and 2 pF on vset (a pole near 200 MHz at tt) then gave 3.18 and 4.25, because the capacitor lowers only the top of the band and the largest density is at 1 MHz. A 320 ohm unit, switches 2.5 times as wide, tails four times larger and twice the filter capacitance gave 2.75 and 3.64, but the nominal step at code 64 at ss_hot fell to 0.11 LSB and the span to 237 mV (246 before), so the monotonic row would not hold with mismatch, and the continuation sweep fell back to gmin stepping at most codes. None of these is in the circuit. Meeting the row needs followers whose output resistance falls with the ladder, which was not reached. Not mended.

GRO TDC bench
-------------

Enable closed one inverter early
   In the tdc bench deck without mismatch at tt, en was 12.7 to 14.0 ps narrower than its input at the gate pins (it rose 37 to 40 ps after ref and fell 23 to 27 ps after div), and the running sum lost 0.70 raw step a gate. The XOR opened en on the true output of the first flop and closed it on the complement of the second, which comes one heavily loaded inverter earlier. Each flop now feeds the XOR through one inverter for its true output and two for its complement. With a one-fin true stage and two-fin complement stages en is 1.9 ps wider than its input at tt and 3.3 ps at ss_hot, and without mismatch the running sum stays within 1.39 raw steps at tt.

Raw step read from the codes of the long gates
   The codes of the 1 and 3 ns gates give the raw step to within two codes in about 80. Without mismatch at tt they gave 25.97 ps against 25.30 ps from the ring's own period, which over the 640 raw steps of the ramp is 17 raw steps of running sum. The bench now takes the step from the edges of ring0 over whole periods inside the same two gates, and fails when the codes differ from it by more than 5.

Fine time step over the whole tdc run
   A 5 ps ceiling throughout took about 13 CPU minutes a seed at tt, and the bench 36 to 40 minutes a corner in a full run. The step is now held under about 5 ps only in windows around each input edge, gate and word latch, by three bench-only sines (29 GHz, 48 GHz at the fast process) on their own capacitors through the truncation error, and grows to 40 ps while the GRO rests. ``signoff sim ... tdc`` took 17.1 CPU minutes for the three seeds at tt and 21.4 at ss_hot with other runs beside it, and the seeds now run side by side.

Windowed run stopped at ff_cold
   With 36 GHz sines at ff_cold the step sat near 3.5 ps, and seed 1 stopped at 261.46 ns with a time step too small on ``ref_in``, about 100 ps after the div edge of gate 62. Damping trap (``xmu=0.4``) made it worse (seeds 1 and 3 stopped at 29.26 and 61.29 ns, each about 100 ps after a div edge), and 2 fF on both inputs stopped seed 1 at 53.29 ns. 48 GHz sines (about 3 ps) ran seed 1 to the end. The cause inside the gate and GRO has not been found.

Words read short after a stop on a stage-0 edge
   At tt and ss_hot a word now and then reads 1.5 to 2.4 raw steps short and the next one as far long, which gives the misread words of the tdc bench (seed 2, gate 16, -2.39 and seed 3, gate 10, +2.20 after -1.70 at ss_hot). At each such gate ring0 had switched just before the stop while p0 and the counter still showed its old level (without mismatch at tt, gate 55: ring0 at 0.08 V and p0 read 1). The stage-0 copy in the GRO block passes ring0 through the sram tap inverter and closes its latch on ``en_foot`` and ``en_bar``, which stop the ring at the same moment, so a stage-0 edge in the last tap delay before the stop is lost to both p0 and the counter. A copy of the GRO block whose latch closes on ``en_foot`` delayed by three rvt inverters at 42 nm and one lvt inverter gave, without mismatch at ss_hot, no misread (2 before) and at most 1.43 raw steps on any gate (2.20 before).
   That latch was then placed in the GRO block and run in the tdc bench (three mismatch seeds, transistors). The table gives the worst seed, and the running sum as the range over the seeds.

   .. list-table::
      :header-rows: 1

      * - Latch closes on
        - Corner
        - Misread words
        - Raw step
        - Running sum (raw steps)
      * - ``en_foot`` and ``en_bar``
        - tt, ss_hot, ff_cold
        - 1, 1, 0
        - 25.65 to 25.72, 34.2, 20.2 ps
        - 3.04 to 4.07, 4.57 to 10.3, 1.26 to 3.92
      * - three rvt and one lvt inverter
        - tt, ss_hot, ff_cold
        - 0, 0, 1
        - 25.64 to 25.71, 34.16 to 34.25, 20.18 to 20.24 ps
        - 2.70 to 3.80, 3.34 to 9.05, 1.38 to 17.2
      * - five rvt and one lvt inverter
        - tt, ss_hot, ff_cold
        - 0, 0, 0 (seeds 2 and 3, seed 1 stopped)
        - 25.64 to 25.71, 34.16 to 34.25, 20.18 to 20.24 ps
        - 2.70 to 3.80, 3.34 to 9.05, 1.11 to 2.54

   At ff_cold, seed 1 read gate 58 13.52 raw steps long, which is one counter step. ring0 had risen to 0.66 V through the stop while p0 stayed 0. The tap had not finished switching when the four-inverter delay closed the latch, so the counter's clock stage took part of the edge and the keeper returned ``tap0`` to its old level before strobe. Five rvt inverters give the tap about two inverter delays more. Seeds 2 and 3 then read no misread word at ff_cold, but seed 1 stopped with a time step too small at 118.7 ns (117.8 ns with two fins on the last rvt stage), so the rows cannot be read there. Not mended. The GRO block keeps the latch that closes on ``en_foot`` and ``en_bar``, because every version tried makes ff_cold worse. The six-inverter delay reads the same at tt and ss_hot as the four-inverter one, and needs a tdc run that completes at ff_cold before it can replace the present latch.

Running sum still beyond 1.5 raw steps
   Three attempts were made, each in the tdc bench deck. (1) Complement stages of two fins and a two-fin true stage: en 5.5 ps wider than its input at tt, and without mismatch the running sum reached 11.1 raw steps at tt and 9.0 at ff_cold. (2) A one-fin true stage, the present sizes: without mismatch 1.39 raw steps at tt and 5.32 at ss_hot, and with mismatch (``signoff sim signoff/rovic.toml tdc``) 1.66 to 4.15 at tt and 1.95 to 9.46 at ss_hot. (3) Other sizes and the late stage-0 latch above: three-fin first complement stages, an slvt true stage, or an slvt first complement stage (en width over four gates at tt and ss_hot) moved the en width at ss_hot 1.35 to 1.4 times as far as at tt, while the GRO's own start and stop need about 2.2 ps of extra width at tt and 0.7 ps at ss_hot. Interpolated between the measured sizes, no size leaves less than about 2.8 raw steps at both corners without mismatch, and the late latch left 5.48 at ss_hot. With mismatch the mean error a gate moves by 1 to 2 ps between seeds (+5.0 ps and +0.9 ps at ss_hot), from the XOR, the en driver and the GRO's enable chain and gating, which are shared by every gate, so swap cannot cancel them. The row needs less than about 0.2 ps a gate and is out of reach without a way to cancel that shared offset.

Wire loads and crossings
------------------------

tdc bench stopped with doubled wire loads
   In the full run with doubled wire loads (commit 46002d3) the tdc deck stopped with a time step too small at tt (25.63, 145.7 and 235.8 ns) and at ss_hot (49.63 ns), each 450 to 520 ps after a gate closed or after the falling edge that follows it. The word, its strobe and the counter carry move longer with doubled wires, and the fine-step window ended 400 ps after the close and 200 ps after the falling edge. The windows now end 700 and 500 ps after those edges, and the doubled runs reach the end at tt and ss_hot. About 46% of each ramp period now runs at the fine step, against 29% before.

Raw step not read from the 1 ns gate of a slow ring
   With doubled wire loads at ss_hot the ring's half period is about 270 ps, and seed 2 turned only twice in the part of the 1 ns gate that the raw step reads (from 200 ps after the open to 50 ps before the close), so the measurement failed. The raw step now pools the long gates that hold three ring edges or more, and fails only when neither does. On the failing run it read 38.20 ps from the 3 ns gate alone (seeds 1 and 3, which had both gates, 38.30 and 38.32 ps).

tdc bench stopped on a late sense flop
   With doubled wire loads seed 3 of the tdc bench stopped with a time step too small at ss_hot at 114.76 ns, about 1.5 ns after ramp gate 25 closed (``signoff sim -j 2 signoff/rovic.toml tdc --corner ss_hot -D wire=double`` on commit 55dabed, the same stop as in the full run on commit 96d2fab). ngspice named ``ref_in``, which does not move there. That seed's deck was run again up to the stop with every node saved. The gate had stopped the ring with ``ring4`` at 0.40 V, so its sram tap fell slowly and crossed ``vmid`` just as strobe rose, 480 ps after ref. The p4 sense flop was left with ``oa_p4`` at 0.30 V and ``ob_p4`` at 0.61 V and both pull-down paths nearly off, and it crept for 1.2 ns until it flipped at 114.72 ns. The fine window had ended 700 ps after the close, so the flip fell inside a 40 ps step and the step collapsed.

   The bench now runs three more sines, at the fine frequency divided by 2.5, from the end of the window after each gate to the window of the falling edges. They hold the step near 11 ps there (7 ps at the fast process), and the doubled runs reach the end at tt, ss_hot and ff_cold (Wire loads). At ss_hot seeds 1 and 2 read the same figures as before to the printed digits, and seed 3 read 38.32 ps, 14.49 raw steps and 4 misread words. The transient takes 12.5% more time points a seed at ss_hot (44509 against 39554), and the bench at ss_hot with single loads took 26.6 CPU minutes against 25.5 before, on a machine less loaded than for the earlier run. A flop that hangs past the window of the falling edges, about 2.2 ns after strobe, still meets the coarse ceiling.

   The flop is not mended. The bit is that of a stage stopped mid-swing, so either level is within one raw step, but it settled 1.2 ns after strobe, against the 0.55 ns in which the word must be valid (ROVIC datasheet, Logic interface), and about 0.1 ns before the falling edge of a 45% duty. With the finer step of the mended bench the same flop flipped 0.96 ns after strobe, so the length of the hang is not a firm figure.

Corner crossings
----------------

Each entry below is a row or run that fails at a crossing of the corners and holds at the locked corners, from the crossing runs (schematic, no layout). The figures and the other crossing results are in Corner crossings.

TDC ramp stopped at slow and cold
   At ss, 0.665 V, -40 C the tdc bench's ramp deck stopped at 6.46 ns with a time step too small, 460 ps after the first 1 ns gate closed, so no seed was read. The fine-step window then ended 400 ps after the close. With the windows lengthened for doubled wire loads (tdc bench stopped with doubled wire loads) all three seeds ran through at this crossing, with raw steps of 26.95 to 27.02 ps.

TDC seed stopped at fast and hot with a low supply
   At ff, 0.665 V, 125 C seed 2 of the tdc bench stopped at 203.79 ns with a time step too small on ``ref_in``, as in Windowed run stopped at ff_cold, so the bench gave no figure. With the longer windows it stopped at 203.87 ns, 570 ps after the falling edge of div and just past the end of its window, so the step still grows while something in the gate or GRO is moving. Seeds 1 and 3 completed with raw steps of 29.64 and 29.67 ps. Not mended.

Hold decks without an operating point at slow and cold
   The gro_hold and gro_hold_loss decks find no operating point at ss, -40 C (singular matrix at the counter's stacked node ``mkup0``, then at ``keep6_up``), as at tt and ff_cold, and the same holds at ff, -40 C with the passives at 1.2. The ``gro_hold_errors_hot`` row keeps its own 0.735 V there but takes -40 C from the crossing, so it fails in the same way. Not mended.

DAC vl reference short of loop gain with small resistors
   At ss, 0.665 V, 125 C with rscale and cscale at 0.8 the vl reference reads 2.05 ohm against 2 ohm, at code 511 and at 1 kHz, so the follower's loop gain is short rather than its bandwidth. The 320 ohm bleed and the ladder draw 0.95 mA through the pass device ``Npl`` (0.64 mA at ss_hot), its gate rises from 0.37 to 0.45 V, and the 45 uA PMOS source ``Nsl`` is left 0.21 V, where its output conductance rises from 18 to 55 uS and the second stage's gain halves. A longer ``Nsl``, or a bleed that does not grow as the resistors shrink, is expected to restore the gain, but neither was tried. Not mended.

Oscillator bank short of 3.0 GHz when fast and hot
   At ff and 125 C the ring is faster at the low end of the rail than at ff_cold, because near a 0.39 V rail the drop in threshold with temperature outweighs the loss of mobility. In the model bench's tuning decks band 15 ran at 3.05 GHz at code 256 with a 0.665 V supply, where 3.0 GHz needs code 223, and at 3.30 GHz at code 256 and 3.00 GHz at code 64 with 0.735 V. 3.0 GHz therefore lies below the locked window of codes 256 to 767. The model's cold start at N = 12 ended with error code 2 at 0.665 V, and at 0.735 V the bench stopped before the loop with no band reaching 3 GHz between codes 64 and 960, so bandwidth, peaking and lock time were not read at either crossing. The dco bench agrees, with band 15 at code 256 at 3.04 GHz (0.665 V) and 3.29 GHz (0.735 V) against the 3.0 GHz of the bank_low row, and 3.0 GHz at codes 229 and 69. Covering 3.0 GHz there would take roughly 10% more load in the slowest band, or a lower rail at the bottom of the window. The band capacitors were then scaled from a 2.3 fF to a 2.8 fF unit in a copy of the ring, with the switches unchanged, and the ``ring_bands`` deck (schematic, commit b8b35e5 with that change) read band 15 at 2.94 GHz on the rail of code 256 at ff, 0.735 V, 125 C, against 3.28 GHz, band 0 unchanged at 6.93 GHz (ff_cold, code 512) and the smallest band step 3.84% against 3.47%. A unit nearer 3 fF, with the switches scaled alike, was expected to leave more margin than the 60 MHz that 2.8 fF gives.

   The band unit is now 3.0 fF (3, 6, 12 and 24 fF a stage) and the band switches have 4, 8, 16 and 32 fins, about the same ratio of fins to capacitance as before. The ``ring_bands`` deck used to feed all its rings from one ideal follower of vset, and now drives every ring through a regulator of its own on transistors, from DACs at codes 512, 256 and 767, so each rail carries only its ring's load. With the new bank band 15 on the rail of code 256 runs at 2.80 GHz at ff, 0.735 V, 125 C, and band 0 on the rail of code 767 at 4.88 GHz at ss, 0.665 V, -40 C, the corner that sets the top of the bank. The first size tried met both rows, so no other was tried. The figures are from ``signoff sim -j 3 signoff/rovic.toml ring_bands`` on commit e636710 (schematic).

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_hot
        - ff_cold
        - Limit
      * - ``f_band15_code256_ghz`` at 125 C (bank_low_hot)
        - 1.87 GHz
        - 1.25 GHz
        - 2.80 GHz
        - at most 3.0 GHz
      * - ``f_band0_code767_ghz`` at -40 C (bank_high_cold)
        - 6.15 GHz
        - 4.88 GHz
        - 7.57 GHz
        - at least 4.6 GHz
      * - ``band_step_min_pct`` (band_monotonic)
        - 4.43%
        - 4.75%
        - 3.94%
        - at least 1%
      * - ``f_band0_ghz`` at code 512
        - 5.77 GHz
        - 4.93 GHz
        - 6.89 GHz
        -
      * - ``f_band15_ghz`` at code 512
        - 1.90 GHz
        - 1.43 GHz
        - 2.72 GHz
        -

   The ``dco`` bench on the new bank (``signoff sim -j 1 signoff/rovic.toml dco``, commit e636710, schematic) read the tuning range as 1.37 to 6.65 GHz at tt, 1.11 to 5.57 GHz at ss_hot and 1.92 to 7.95 GHz at ff_cold, band overlap 869, 523 and 1316 MHz, periodic jitter 0.72, 1.85 and 0.45 ps, band 15 at code 256 at 1.61, 1.25 and 2.28 GHz and band 0 at code 767 at 6.29, 5.30 and 7.52 GHz at tt, ss_hot and ff_cold, so range_low, range_high, band_overlap, periodic_jitter, bank_low and bank_high are met at every corner. At ff, 0.735 V, 125 C the model's cold start now raises the lock flag with error code 0 at N = 12 (band 15, code 420, 0.952 us), N = 14 (band 13, code 630, 1.124 us) and N = 16 (band 9, code 452, 0.880 us), and bandwidth, peaking, lock time, jitter and divider_modes are met there (``signoff sim -j 1 signoff/rovic.toml model --corner ff_cold --at vdd=0.735 --at temp=125``, commit fdee39b, model fitted to the schematic blocks). The cold start at ss, 0.665 V, -40 C and the model and loop benches at the locked corners were not run again with the new bank.

Divider deck without an operating point at slow and cold
   At ss, 0.665 V, -40 C the model bench's divider deck at N = 16 found no operating point (gmin and source stepping failed, and the transient operating point stopped on the output buffer's squarer node ``sq1``), and at N = 12 and 14 it converged only through gmin stepping. The bench stops at the first failed deck, so no loop row was read there. The divider's dynamic nodes and the squarer, which the sine's offset biases at its trip point, are read as the cause, the same loss of convergence at -40 C on nodes held by leakage alone as in the hold decks. Not mended.

Divider left reset off the clock grid with small passives
   At ss, 0.665 V, 125 C with rscale and cscale at 0.8 the model bench's divider deck at N = 16 gave a first output period of 13.46 clock periods after restart fell, and the bench stopped. In a 6 ns copy of the deck ``clk_div`` fell 0.61 ns after the release and ``div`` rose 44 ps later, before the first rising edge of ``clk_div``, and then every 16 periods from 5.03 ns. A race between the release of restart and the restorer's first edge, which comes sooner with the smaller coupling time constant, is suspected but not confirmed. Not mended.

DAC sweep without a first operating point with large passives
   At ff, 0.735 V, -40 C with rscale and cscale at 1.2 the model bench's DAC sweep found no operating point at the first point of the bit-0 threshold sweep (0.184 V on the bit), although the deck sets nodesets on both references, and the bench stopped. The other nine threshold sweeps converged, and every DAC deck ran at this crossing. The dco bench, which shares the sweep, stopped in the same place, so neither bench gave a row there. The cause is not found. Not mended.

Tuning window too short for the ring at slow and cold
   At ss, 0.665 V, -40 C the dco bench stopped at band 13 and code 64, where its fixed 2.5 ns window held fewer than three rising edges. The ring oscillated at 1.00 GHz on a 0.348 V rail there (0.91 GHz in band 15), below the roughly 1.2 GHz that the window can read, so none of the dco rows was read at this crossing. Not mended.

DAC not monotonic with small resistors
   At ss, 0.665 V, 125 C with rscale and cscale at 0.8 the dco bench's DAC sweep read a smallest step of -0.65 LSB, from mismatch seed 2 at code 63 to 64, with about -0.6 LSB at 31 to 32, 95 to 96 and 127 to 128 and a span of 0.18 mV a code. Without mismatch the smallest step was 0.03 LSB at code 87. The switches' resistance does not scale with the ladder's, so with rscale at 0.8 at the slow process and 125 C they weigh 25% more against 2R than at ss_hot, and a reference offset that shrinks the span takes the carries of bit 6 below zero (see DAC carry lost with a reference offset). Not mended.

Mismatch sweeps
---------------

These come from the sixteen-seed sweeps of the tdc bench and the DAC sweep of the dco bench on the schematic (make sweeps). The Mismatch sweeps page holds every seed's figures.

More misread words at ff_cold
   With seeds 1 to 3 the tdc bench read no misread word at ff_cold, but seeds 4, 7, 8, 10, 12, 14 and 16 read 1 to 3 each. Each such gate read 2.01 to 2.37 raw steps early or late against its input time, just beyond the 2 raw steps that count as a misread (seed 4: gates 10, 31 and 60). The cause was not examined. Not mended.

Running sum of seed 5 at tt
   Seed 5 gave 12.64 raw steps of running sum at tt against 1.51 to 4.18 for the other fifteen seeds, and 9.14 at ff_cold. Its mean error is +0.198 raw step a gate (+4.98 ps), the shared offset described under Running sum still beyond 1.5 raw steps, and 64 gates add it up. Not mended.

tdc bench stopped at ss_hot with seed 5
   ngspice stopped with a time step too small at 213.79 ns on node ``ref_in``. Ramp gate 50 had closed at 213.31 ns at the sources, and the fine-step window around it had ended 54 ps before the stop, where the step may grow back to the coarse ceiling. The bench then cancelled seeds 8 to 16. Not mended.

DAC sweep failed at six seeds at tt and ff_cold
   The DAC sweep of the dco bench found every code at all sixteen seeds at ss_hot, but gave no smallest step for seeds 5 and 11 at tt and seeds 5, 6, 12 and 14 at ff_cold. At tt with seed 5 the continuation sweep stopped at Gray indices 50, 197, 310, 721, 724, 745, 749, 750 and 760. The ninth stop used up the eight restarts, so the codes beyond index 760 (the lowest of them is code 512) had no operating point. Every other failure was the threshold sweep of one bit alone (bit 8 at tt, bits 1 and 4 at ff_cold), which found no operating point after gmin and source stepping. Seeds 1 to 3 complete the sweep at every corner, so the CI does not show these. The dac_monotonic row cannot be judged at those six seeds. Not mended.

   A failing seed first stopped the whole DAC sweep and lost the figures of every other seed. The sweep now runs every seed and the dco bench prints the others before it fails, and the tdc bench does the same.

Logic layout
------------

Code path missed the slow corner after the clock tree
   The first flow run mapped every sum of the filter and modulator onto the kit's full-adder cells, which the flow's adder map builds as ripple chains. The path from the error register to the DAC code register then took 4.28 ns at the slow corner with the 5% derate, and the slack was -143 ps after the clock tree and -83 ps after routing, which repair could not recover. The adder map is now switched off so that Yosys keeps its own adders (Kogge-Stone carry). Synthesis alone then leaves +274 ps at the slow corner for 22% more cell area (850 against 698 um2), and the routed logic meets setup at both corners (Layout of the logic in the datasheet).

TDC word window taken from a guessed gate close
   The first SDC placed the strobe 900 ps after ref with the word settled 300 ps later, and the word path from the pins through the decoder to the falling-edge register missed the slow corner by 112 ps. The window now follows from the gate in lock, at most 11 raw steps of 40 ps wide, with en falling about 60 ps after div and strobe 144 ps after en at ss_hot (``gate_close`` deck, ``signoff sim`` at ss_hot). The decoder then has about 1 ns of the low phase left at a 45% high phase, and the word path meets setup with 289 ps to spare on the first layout.

Layout fault left the code outputs untimed
   The first version of the planted layout fault moved only the maximum output delay of the DAC code to the falling edge. With the minimum delay that follows it still on the rising edge, written without ``-add_delay``, OpenSTA found no setup path to the code pins at all, and the flow bench stopped in the code-spread step with no figure printed. A slip of that kind hides a path rather than failing it, so the timing script now counts every output and register input that no setup check reaches (``unconstrained_endpoints``, with each one named) and notes a code spread it cannot take instead of stopping. The planted fault moves both delays, as a designer copying the edge would, and fails on setup slack.

Detailed routing took four iterations at every density
   At 50% utilization and a density of 0.60 the detailed router took about 10 of the flow's 18 minutes and 35 CPU-minutes. Its first iteration left 1300 to 1800 violations, most of them end-of-line keep-outs and rechecks on M2 at the pins, and its second iteration reroutes every tile that still holds one, so each of the two cost 11 to 15 CPU-minutes wherever the cells were. Four trial runs of ``sh flow/run.sh`` with the configuration of commit 55dabed changed, two at a time on a machine shared with other simulations, gave these detailed-route CPU times. At 35% and 0.45 it took 34.8 CPU-minutes and six iterations (1287, 126 and 47 violations, then 1 twice). At 40% and 0.65 with cells padded by two sites a side in global placement and one in detailed placement it took 27.5 (1360, 102, 46), and pin access fell from 3.6 CPU-minutes to 0.5. With routing also stopped at M5 it took 30.0 (1437, 162, 58). With M2 further counted at 40% of its tracks in the global router it took 26.1 (1272, 63, 28), which is the configuration now used. The first two iterations stay near 11 CPU-minutes each in every trial, so the flow is cheaper by about a quarter in CPU and not by the half that one or two iterations would give.

Benches ran past their minutes in a full run
   The run of ``.ci/run`` on a clean clone of commit bb17086 (8 cores at 2.0 GHz, empty HOME) ended its specification check in errors after 95 minutes. The sign-off kept eight jobs running, one a core, and started them in the order of the rows that read them, so the ``dco``, ``tdc`` and ``model`` benches ran first with the ``tdc`` and ``dco`` benches' own workers beside them (a load of about 19 on 8 cores). The ``model`` bench at tt passed its 30 minutes and the ``dco`` bench at ff_cold its 45, the closed loop started only 30 minutes in, and the short ``gate`` and ``ring_bands`` decks passed their 5 and 3 minutes while the loop and the flow ran beside them. The flow bench itself finished in 28 minutes with the same figures as its single run. The configuration now triples every time-out (``patience = 3``), and ``make signoff`` gives the sign-off 16 slots so that the loop starts with the first benches. A second whole run with the flow at a lower priority (``nice -n 10``) left the flow in floorplanning 54 minutes in, starved by the deck benches, so the flow runs at normal priority again, as in the first run. That whole run, the landing run of commit 4e28519, did not finish within CI's 120 minutes: with 16 slots and the benches' own workers the load stayed near 40 on 8 cores, so the loop, the longest path, ran at a fraction of a core. The sign-off now takes 12 slots, which start the dco, tdc, model and loop benches together, and runs at ``nice -n 10`` while the loop and model benches run at the normal priority, so the loop keeps its cores and the rest of the machine takes the other benches. The model and loop benches fit the same blocks at each corner (the loop keeps its own DAC staircase), and a block run that one of them has simulated is now taken by the other from a folder of shared runs in the sign-off's output, keyed by the deck with its includes read in (``fit.run_deck``). The run of ``.ci/run`` on a clean clone of commit 1e76b57 with these settings ended in SIGNOFF OPEN in 79 minutes. The model bench took 37 to 45 of its 89 block runs from the loop bench, the fits took 6.6 to 8.3 minutes a corner in the loop bench, and the specification check (63 minutes) ended with the loop bench at ff_cold, whose near-lock transistor run took 52.0 minutes. The faults check took 16 minutes. The run is still over the 60-minute bound, because the closed-loop transistor runs at tt and ff_cold alone take 39 and 52 minutes.

Short decks past their time-outs at low priority
   In a whole run made while other simulations shared the machine, the ``gate`` deck at tt (3.5 CPU minutes alone) had 3.1 CPU minutes after 30 minutes at ``nice -n 10`` and would have been stopped at its tripled 10 minutes. Every deck's time-out is now 20 minutes, an hour with the configuration's patience.

Sweeps configuration refused
   ``benches/sweeps.toml`` set ``patience = 4`` beside the ``patience = 3`` of the configuration it includes, and the sign-off refused it, so ``make sweeps`` and ``make power-blocks`` could not run. It now takes the included patience.

GRO hold
--------

Each figure below is from the schematic. The hold-loss figures come from ``signoff sim -j 1 signoff/rovic.toml gro_hold_loss --corner C``, which runs the corner and its 125 C, 0.735 V variant, unless a line names ``scripts/gro_hold_leakage.py``, a diagnosis that runs the same deck with a 0 V probe on every device terminal of a ring node and, where stated, with one leakage path switched off in a copy of the models (build/hold_leakage, never part of the sign-off).

Hold decks singular when cold
   The gro_hold and gro_hold_loss decks set a few nodes with initial conditions and then solved a DC point, which is singular at tt and ff_cold at nodes between two off devices (``mkup0``, ``keep6_up``). Both decks now start with ``uic`` from a full state in which every node of the GRO, the counter, the sense flops and the drivers has a value. ``scripts/gro_hold_state.py`` sets the ring in its state 0 and each count, solves the deck at ss_hot, where the DC point exists, runs it 0.5 ns into the hold and writes every node voltage back into the deck as a fraction of vdd. It must be run again after any change to the GRO, because a node without a value starts at 0 V. The 40 GHz sines keep the step fine around each gate as before. With the present GRO the hold deck at ff_cold still lost the time step 4.6 ns after the short gate (1006.79 ns, on ``xh0.en_in``), while the ring left mid-swing relaxed, so a 5 GHz sine decaying over 20 ns now holds the step near 15 ps through that rest, and a hold run takes about 270 to 300 s at ff_cold (115 to 150 s for a hold-loss run). On commit 23384af, with the GRO of commit 4e28519, gro_hold_errors and gro_hold_errors_hot read 0 words and gro_hold_cover 3 gates at tt, ss_hot and ff_cold, and gro_hold_loss read 0.0101 raw step at tt, 0.0283 at ss_hot and 0.0044 at ff_cold, and 0.0328, 0.0326 and 0.0197 at 125 C and 0.735 V (hold-loss figures on commit 2b4e73a, whose hold-loss deck is that of 23384af).

Hold loss traced to the stack nodes and the stop kick
   The loss is subthreshold conduction, not gate leakage. On the circuit of commit 4e28519 with the ``uic`` decks, the diagnosis gave a hold shift of -0.02820 raw step at ss_hot with the kit's models, -0.02813 with gate tunnelling off (``igcmod = 0``; ``igbmod`` is already 0), -0.02818 with GIDL off and -0.02820 with the junction currents at zero. At tt it gave -0.01020, and -0.01018 with gate tunnelling off. At ff_cold it gave -0.00456, and the run with gate tunnelling off stopped on the time step at 25.44 ns.

   Two terms remain. First, the node between the gating device and the slvt input device on the off side of each stage (``top`` of a stage whose output is low, ``bottom`` of one whose output is high) floats in a rest about a threshold from its rail and creeps back through the input device's off current. In the third rest of the diagnosis at tt, ``bottom1`` fell from 0.274 to 0.250 V and ``top6`` rose from 0.478 to 0.499 V while no ring node moved by more than 0.21 mV/ns, and at ff_cold only ``bottom6`` moved (0.270 to 0.257 V). The first turn after a long rest then finds these nodes nearer their rails, so every stage's first edge is earlier. Clamping them alone took the loss from 0.0283 to 0.0091 at ss_hot and from 0.0102 to 0.0042 at tt. Second, the gating pair leaves its channel charge on the held node as it turns off. At ss_hot the held-high nodes sat 25 to 77 mV above vdd just after the stop (``ring3`` 0.742 V) and leaked back at up to 4.3 mV/ns, mostly through the sram header (5.9 nA out of ``ring3``) and the idle keeper pmos (1.0 nA). Once the stack nodes are clamped, a held-low node whose header has the whole supply across it rises at about 1.5 mV/ns (1.77 nA from ``Nhead4`` at ss_hot), because a 6-fin sram header leaks 1.83 nA at ss_hot against 0.16 nA for the sram footer (op points of one device at vdd across it). A threshold 0.1 V higher on the headers alone (``--shift nhead.=-0.1``) moved the loss with clamps from 0.0091 to 0.0057 at ss_hot, and the idle keepers then carried most of what was left.

Hold loss, four changes
   Each change is on top of the uic decks. (A) Stack nodes clamped in a rest, every ``top`` to vdd and every ``bottom`` to ground (commit 5e4db82): 0.0091 raw step at ss_hot (raw step 33.98 ps), 0.0029 at ff_cold (20.13 ps), 0.0042 at tt (25.51 ps, diagnosis), and at 125 C and 0.735 V 0.0178 at ss and 0.0138 at ff. (B) A on top of that, rvt footers and keeper nmos, whose off current at half the supply matches the sram header's (1.44 against 1.50 nA at ss_hot, 3.43 against 2.43 nA at ff and 125 C), run on commit 5e4db82 with only the device types changed: 0.0130 at ss_hot (32.19 ps), 0.0164 at ss, 125 C, 0.735 V and 0.0113 at ff, 125 C, 0.735 V (diagnosis). The mid-swing node stayed put, but the kicked held-low nodes leaked back faster. (C) A with half-size sram dummies on every ring node, source and drain on the node, the nmos switched by en_bar and the pmos by a new en_late that falls after en_bar rises, so each takes back the channel charge its gating device leaves at a stop (commit 5e4db82 with the dummies added): 0.0024 at ss_hot (35.38 ps), 0.0078 at ss, 125 C, 0.735 V and 0.0050 at ff, 125 C, 0.735 V (diagnosis). (D) C with the clamps made conditional, so that in a rest ``top`` goes to ground only when the stage's input is high and ``bottom`` to vdd only when it is low, and neither gating device of a held node has any voltage across it (commit b14a421): 0.0028 at ss_hot (36.41 ps), 0.0007 at tt (27.18 ps), and at 125 C and 0.735 V 0.0082 at ss (32.34 ps), 0.0102 at tt (29.19 ps) and 0.0028 at ff (27.66 ps, diagnosis). On commit c105d43, whose circuit is that of b14a421, it gave 0.0019 at ff_cold and 0.0028 at ff, 125 C, 0.735 V. D meets gro_hold_loss at every corner.

   D is not adopted, and the GRO is back to the circuit of commit 4e28519. Its stack nodes start every gate at a rail rather than at the threshold they reach while the ring runs, so each gate starts slower. The tdc bench at tt (``TDC_WORKERS=2 signoff sim -j 1 signoff/rovic.toml tdc --corner tt`` on commit 06697a0, circuit of b14a421) read a mean gate error of -0.296 to -0.353 raw step and running sums of 18.93 to 22.58 raw steps over three seeds, against 3.04 to 4.07 with the present circuit, with raw steps of 27.45 to 27.55 ps (25.7 ps) and at most 1 misread word (1). The running sums of the present circuit correspond to a mean gate error of about +0.05 raw step, so D moves the GRO's fixed start and stop term by about -0.35 raw step (about 10 ps) at tt. The gate's fixed width makes up for that term, and D would need it widened by that much at each corner, which has not been measured at ss_hot or ff_cold.

   Not mended at 125 C and 0.735 V at tt and ss, even with D. There the node next to the one left mid-swing has a mid-swing input, so its clamps are half on, and in the diagnosis at ss that node (``ring4``, 0.095 V with ``top4`` at 0.723 V) rose at 0.87 mV/ns, while a kicked node 23 mV above vdd (``ring5``) fell at 0.78 mV/ns. The dummies cancel the stop kick only in part, because the split of the channel charge between the ring node and the stack node depends on the edge rates of en_bar and en_late. The raw step at ss_hot rose from 33.83 to 36.41 ps with the dummies' overlap and the clamps' gates on the ring nodes, which leaves less room under 40 ps with doubled wire loads (38.20 ps before).

Hold loss at 0.735 V when cold
   With the present GRO the hold-loss deck at ss and -40 C (``signoff sim -j 1 signoff/rovic.toml gro_hold_loss --corner ss_hot --at temp=-40`` on commit 7558ce7) read 0.0026 raw step at 0.665 V and 0.0173 at 0.735 V (raw step 22.51 ps), and ff_cold at 0.735 V reads 0.0044. Leakage is negligible at -40 C (a 6-fin sram header leaks about 0.2 pA at ff, -40 C), so part of the loss at 0.735 V is a term that the diagnosis above does not explain, such as the ring stopping at another phase of a stage in the faster ring, or the deck's own step control. It was not examined. Not mended.

Chopped enable
--------------

A gate that alternates the enable's polarity from one gate to the next was built and measured on commits c88c929 to 7e6f633, which the history of the main line records but whose circuit it does not take. The product's gate is still the unchopped one, because with the chop the running sum still missed at tt and ss_hot and the ss_hot run misread more words. The TDC error budget gives the measured terms.

Chopped enable narrower than its input
   With the enable's polarity chopped and ``en`` taken straight from the polarity mux, ``en`` averaged over the four states of swap and chop was 4.2 ps narrower than its input at the gate pins at tt, without mismatch (benches/gate_chop.py, schematic, circuits of commit c88c929). The chop takes back the difference of the true and complement paths, which had made ``en`` 1.9 ps wider, and what stays after the mux was not broken down. The GRO needs about 2 ps of extra width at tt. Skewing the mux's passes did not widen ``en`` (two-fin NMOS and six-fin PMOS gave -4.4 ps, one and eight -4.6 ps). A skewed inverter pair after the mux, weak rise then weak fall, in a copy of the gate over one cycle of the four states, gave +6.5, +3.6, +1.8 and +0.5 ps with one-fin PMOS and three-, two-, two- and one-fin NMOS in the first stage and four-, three-, two- and three-fin PMOS with a one-fin NMOS in the second. The gate keeps the pair of one and two fins then two and one, +1.8 ps at tt.

GRO fixed term over 0.005 raw step
   The ``gro_fixed`` bench (five short gates against one of their total width, two instances sharing their mismatch) read the GRO's own start and stop at +0.003, -0.089 and -0.073 raw step a gate at tt over seeds 1 to 3, +0.000 to -0.078 at ss_hot and +0.021 to -0.044 at ff_cold with 190 ps gates (``signoff sim -j 1 signoff/rovic.toml gro_fixed``, commit 49a7fd0, schematic), against 0.005. Seed 1 is near zero at every corner and seeds 2 and 3 near -2 ps at tt and ss_hot, so the term follows the mismatch of the GRO's own enable chain and gating, as the tdc bench's drift does. With 200 ps gates the figure changed by up to 3.8 ps a gate between the run without mismatch and the seeds at ss_hot and ff_cold, because 200 ps is close to an even number of raw steps at all three corners and every stop fell on the same kind of stage, while the footers switch on ``en_foot`` and the headers one inverter later on ``en_bar``. Headers driven straight from ``en`` through a four-fin inverter, in a copy of the block, moved the term at tt without mismatch from -0.078 to +0.067 raw step with the 200 ps deck. Not mended: footers and headers switched at the same moment need ``en`` and its complement from matched paths in the gate, which takes a new port on both blocks, and the mismatch part needs faster edges at the gating devices or fewer stages in the chain, which were not tried.

Running sum with the chopped gate
   With the enable's polarity chopped, the tdc bench at tt read 6.37, 2.38 and 3.58 raw steps over seeds 1 to 3, against 3.80, 4.07 and 3.04 before, with misread words 1, 0 and 1 and a mean error of +0.090, +0.036 and +0.047 raw step a gate (``TDC_WORKERS=2 signoff sim -j 1 signoff/rovic.toml tdc --corner tt``, commit 02be189, schematic). The chop cancels the gate's shared offset, which with the present sizes is 0.036 to 0.123 raw step a gate over those seeds (``gate_chop`` bench), and the drift left follows the GRO's own term and the gate's part after the polarity mux (see GRO fixed term over 0.005 raw step and the TDC error budget). Not mended.

More misread words at ss_hot with the chopped gate
   With the chopped gate the tdc bench at ss_hot read 0, 2 and 4 misread words over seeds 1 to 3, against 0, 1 and 1 before (commit ab13550, schematic). Seed 3 read gates 5, 6, 8 and 9 alternately short and long by 2.3 to 2.6 raw steps, the pattern of a stop on a stage-0 edge (see Words read short after a stop on a stage-0 edge). The chopped gate's ``en`` falls through a one-fin NMOS, more slowly than before, which may give the stage-0 race more room, but the cause was not examined. Not mended.

Matched enables on the chopped gate
   On top of the chopped gate, an ``en_n`` output from the gate's mux copy to a new GRO input drove the headers through a chain equal to the footers', and the gate's fixed-width pair was re-trimmed (commits bbe7cc5 to 133b6d4, schematic, recorded in the history but not taken). The tdc bench read 1.98 to 3.10 raw steps at tt and 2.00 to 5.52 at ss_hot over seeds 1 to 3 (``signoff sim -j 1 signoff/rovic.toml tdc``, commits 5a9e24c and eae84af), and the ``gro_fixed`` bench read the GRO's own term at -0.065 to -0.100 raw step a gate at tt, -0.068 to -0.096 at ss_hot and -0.056 to -0.120 at ff_cold, a smaller spread between seeds but still about 20 times the 0.005 allowed. ``en_n`` takes the other driver in the mux copy, so it is 4 to 5 ps later than ``en`` with chop low and as much earlier with chop high. The model, loop and hold benches and the tdc bench at ff_cold were not run on it. Not mended.

Sharper enable edges at the GRO's gating
   The gating devices are sram devices, whose threshold lies above half the supply, so each starts late on the rise of ``en_foot`` or ``en_bar`` and stops early on the fall, by an amount set by the edge rate. On top of the matched enables, the GRO's two enable chains were widened from three and eight fins to eight and 32, and the gate's fixed-width pair was re-centred for the larger load on ``en`` and ``en_n`` (commit 25b70f2, schematic, recorded in the history but not taken). The ``gro_fixed`` bench (190 ps gates) read the GRO's own term at -0.027 to -0.055 raw step a gate at tt, -0.019 to -0.048 at ss_hot and +0.005 to -0.045 at ff_cold, against -0.065 to -0.100, -0.068 to -0.096 and -0.056 to -0.120 with the chains of three and eight fins (``signoff sim -j 1 signoff/rovic.toml gro_fixed --corner C`` on both circuits). Six and 24 fins read -0.034 to -0.064 at tt, and three and 16 fins -0.063 to -0.103, so the first stage's edge matters as much as the driver's. The mean halved, but the spread between seeds stayed near 0.8 ps a gate at tt and 1 ps at ss_hot and ff_cold.

   The same bench with short gates of 160, 175, 205 and 220 ps beside 190 ps (chains of eight and 32 fins, tt, a bench copy with the width set by the environment) read -1.99 to +0.20 ps a gate for seed 1, -1.33 to -0.71 for seed 2 and -2.12 to -0.43 for seed 3, means of -0.83, -0.96 and -1.39 ps. The figure at one width therefore moves by up to 2.2 ps with the stages on which the four stops fall, as much as it moves between seeds, and the row's bench reads the term at one set of stop positions.

   The heavier GRO inputs slowed the weak fall of ``en``, which made ``en`` 2.88 ps wider than its input at tt without mismatch against 0.47 ps before (``CHOP_NOMINAL_ONLY=1 signoff sim -j 1 benches/sweeps.toml gate_chop --corner tt``). A two-fin PMOS in the pair's first stage gave -1.18 ps, four fins -4.18 ps, and a three-fin NMOS in its second stage -4.08 ps. With two fins the tdc bench at tt read 4.18, 5.73 and 5.43 raw steps over seeds 1 to 3 (mean error +0.064, +0.087 and +0.053 raw step a gate). With three fins, the circuit recorded, it read 2.21, 1.90 and 3.62 at tt with 1, 0 and 4 misread words (mean error -0.014, +0.009 and -0.057), and 2.31, 4.31 and 1.99 at ss_hot with 0, 1 and 5 misread words (mean error -0.011, +0.056 and +0.002), against 1.98 to 3.10 and 2.00 to 5.52 with the matched enables alone (``TDC_WORKERS=3 signoff sim -j 1 signoff/rovic.toml tdc --corner C``, 26.6 CPU minutes at tt). Every seed still misses 1.5 raw steps. The seeds that read no misread word or one miss by 0.4 to 0.8 raw step with a mean error within 0.015 raw step a gate, and the worst seeds at each corner read four or five misread words, each about 2 raw steps off its input time. The tdc bench at ff_cold and the model, loop and hold benches were not run on it. Not mended.

Error control
-------------

Decks not converged in time step
   ngspice checks the truncation error only on charges above ``chgtol``, 1e-14 C by default, and every device and wire charge of these blocks is about 1e-16 C, so the check never limited the step. The step grew until Newton failed with "Timestep too small", and the decks held it down with bench-only sines on 1 pF capacitors in windows around every edge, or with fixed ceilings. Those decks were not converged: the tdc deck of seed 1 cut to 8 ramp gates changed 4 of 11 words at tt and 2 at ff_cold when its sines ran twice as fast, and its running sum moved from 1.134 to 1.571 raw steps at tt. The tt whole transistor loop, rerun at half its 5 ps ceiling, took another code path and crossed a large DAC carry (see DAC carry kicks in the converged loop). rshunt, gear, gmin, abstol, reltol and trtol did not help. Every deck now takes ``chgtol`` of 3e-18 C from the sign-off's spice includes (benches/control_normal.sp), the forcing sines and the windows that placed them are gone, and each deck keeps only the step ceilings its measurement needs. ``make convergence`` reruns every transient figure at its worst corner with ``chgtol`` halved and ``reltol`` a tenth (Convergence).

DAC carry glitch of the binary ladder
   A glitch deck on the ten-bit ladder (bits switched at one instant through 2 kohm with 15 ps edges, the regulator as load, commit f3b1dba, tt) read 205 LSB ns at 511/512 and 34 to 76 LSB ns at the other multiples of 64 from 256 to 768 and at 479/480. Three terms made it. Every ladder section added 0.15 to 0.2 ns of delay, set by the 0.25 pF of the rung transmission gates, so the bits' contributions reached vset at different times. Every leg fell about 144 ps later than it rose, which alone gives 511 x 0.144, about 74 LSB ns, at the major carry. Each toggled bit also kicked vset by about 4.7 LSB ns. In the tt closed loop at a finer step such a carry kicked the phase by 30 to 35 ps. Matched retiming of the bits would have removed none of these terms, because the bits already switched together. The upper four bits now drive fifteen equal legs of 64 LSB through a thermometer decoder, and the lower six a six-bit ladder without rung gates. Every leg, binary or decoded, takes the same gate and driver, and dummy loads make every path arrive together. The ``dac_glitch`` rows read 0.25 to 0.89 LSB ns at tt, 0.42 to 1.26 at ss_hot and 0.18 to 0.64 at ff_cold (``signoff sim -j 1 signoff/rovic.toml dac_glitch --corner C``, commit bdb137d, schematic). The rows hold only while the code's bits reach the DAC within about 15 ps of each other. With the upper four bits 28 ps late the areas reached 2.1 to 2.7 LSB ns at tt, and the routed logic's arrival spread at the DAC pins is 56 ps at the slow library and 25.5 ps at the fast one, so that spread is not yet bounded (Pending, ``dac_input_skew``).

Paths through the DAC's decoder
   The decoded legs first ran 18 ps later than the binary bits, and the legs on the column lines 19 ps earlier, which left up to 1.69 and 1.39 LSB ns at tt. Dummy inverter loads on the binary complements and on the column lines, and a 24-fin driver PMOS, brought every path within a few picoseconds (58 to 67 ps from bit to leg at tt).

Operating point of the DAC's decoder
   Stack nodes of the decoder gates with no DC path made the operating point fail at codes 32, 960 and 1023 at tt. MOS-capacitor dummies left the matrix singular, and 100 Mohm keepers still failed at ff_cold. Inverter dummies and 1 Mohm keepers on every stack node mended it.

DAC sweep through the decoder
   The dco bench's DAC sweep solved each code by dc continuation through each bit's threshold, with operating points of their own where it stopped. The decoded legs switch through three gate stages whose thresholds move with the other bits, so the continuation stopped at decoder switching points (at Gray indices 22 and 105 of its first 105) and ran about 5 minutes a hundred codes, and an operating point from scratch took about 4 s a code at tt on a loaded machine, over an hour a seed. The sweep is now a transient staircase with every code held 2 ns (8 ns after a carry of three or more bits) and vset read 20 ps before the next step, 4.6 minutes a seed at tt on a loaded machine. The model bench's DAC fit uses the same sweep. In the first full run the staircase stopped on the time step at ff_cold on ``d0``, which sat behind 100 ohm with only a gate on it, so each bit now carries 10 fF of its register's output capacitance, as the tdc bench's inputs do.

tdc bench stopped at ff_cold without its sines
   Seed 1 lost the time step at 153.47 ns on ``ref_in`` while a sense flop of ramp gate 35 resolved (commit 165ad58). ``ref_in`` sits behind 500 ohm with only a gate on it, so its time constant is a fraction of a picosecond. 10 fF of source output capacitance behind each source resistor (``ref_in``, ``div_in`` and ``swap``, and in the gate_close and hold decks) mended it, and every seed runs at every corner.

Gate and reference buffer decks with a coarse ceiling
   With a 40 ps ceiling in place of 2 ps the step collapsed on ``ref`` and ``ref_in`` at tt, with the source capacitance too, and with trap damping (``xmu=0.4``) at ff_cold 0.2 ns after a gate. Both decks keep their 2 ps ceiling, under 2 CPU minutes a corner.

Hold deck stopped at ff_cold
   The ``gro_hold`` deck stopped at 1006.4 ns, and at 1003.9 ns at the hot crossing. Over the rest timer's slow ramp after the short gate the step had grown to the 1 ns ceiling, and the timer's squaring stage and keepers then switched inside one step. Trap damping and gear stopped at the same place. A 200 ps ceiling mended it, and a 100 ps ceiling gives the same held levels to 0.01 uV.

GRO fixed-term bench counted a ring cycle twice
   At ff_cold seed 2 read +3.47 raw steps a gate. In a 0.5 ns rest a held-high ``ring0`` sagged to 0.294 V, exactly 0.4 vdd where the bench re-armed its count of rises, so the next gate's rise was counted twice. A rise now re-arms below 0.1 vdd, and seed 2 reads -0.029.

Model bench at ss, -40 C with the 3.0 fF bank
   Bands 13 to 15 at code 64 run at 0.75 to 0.84 GHz there, so the fifth rise of ``clk_out`` fell beyond the 6 ns tuning run and its measure failed. A tuning run whose last edge lies outside the run is made again twice as long. The cold start then locked at N = 12, 14 and 16.

Decks that need a ceiling under the new control
   With ``chgtol`` of 3e-18 C and a 20 ps ceiling the model bench's gate, divider and regulator decks stopped on the time step at the first edge after a rest, because in rests the truncation check lets the step grow to the ceiling. They keep ceilings of 2, 2 and 5 ps. The gate delay moved by 0.02 ps against the tightened control, and the divider delay by 0.04 ps against a 1.25 ps ceiling.

Model rows follow the discrete trim
   At ss_hot the tightened control moved the block fits by at most 0.4%, but the gain trim's multipliers moved from 124 to 131, 161 to 151 and 161 to 166, and the bandwidth at 1.15 of the trimmed gain and the jitter estimate follow them, so both rows moved by more than a tenth of their margins (9.794 to 9.740 MHz, 4.329 to 4.422 ps). At tt a 0.17% change of the tuning points moved the cold start at N = 14 from band 4, code 369 to band 6, code 691. The rows carry the quantization of the band search and the trim as well as the simulation's error. Not mended (Pending, ``convergence_model_trim``).

Running sum of the tdc bench under the tightened control
   At ss_hot the tightened control moved the running sum by 1.17, 1.29 and 0.42 raw steps over seeds 1 to 3, and at ff_cold by up to 0.14, while the raw step, the mean error a gate and the misread words moved by at most 0.02 raw step. For seeds 1 and 2 the word latched after the 3 ns gate, which starts the ramp, differs by one code, which shifts the whole running error by a raw step, and the raw step moves by 0.13%, about 0.55 raw step over the 458 raw steps of input time. The running sum is therefore known to about one raw step. Not mended (Pending, ``convergence_tdc_running_sum``).


Reference spur of the converged tt loop on the earlier DAC
   With ngspice's own error control and the earlier ladder DAC, the tt whole transistor loop read -35.59 dBc at fref/2 against -35 (``signoff sim -j 4 signoff/rovic.toml loop --corner tt`` on commit dcdf84e, schematic), where the forced deck had read -55.1 dBc. In the spur window's last cycles the code toggled 430/432 across the 431/432 carry, five bits, and each step kicked the phase by 0.4 to 0.7 raw step. At ss_hot the preset code 637 sat three codes under the 639/640 carry, which both runs crossed three or four times by about 0.5 raw step each. The segmented DAC removes these kicks (DAC carry glitch of the binary ladder), and the loop bench has not yet been run to its end on it.

Cost of the converged loop
   The tt whole transistor loop took 70.9 CPU minutes under ``chgtol`` of 3e-18 C and the 1.25 ps phase ceiling, against 15.2 with the forcing sines (commit dcdf84e). ``chgtol``, not the ceiling, sets most steps (mean 0.78 ps), because the ring switches all through its cycle, so a coarser ceiling saved nothing in the preset oscillator's deck. Over the first 100 ns, ``chgtol`` of 1e-17 C gave the same settling time, moved the start by 0.003 raw step and each cycle's phase error by at most 0.13 raw step (the tightened control moved it by 0.25), and took a fifth less time. The closed loops now take ``chgtol`` at ten-thirds of the header's, and the whole loop stops at 250 ns in place of 270, 57 ns after the flag rose in the runs so far. The CI time stays listed (Pending, ``ci_time``).

Loop decks under a seven times tighter truncation check
   ngspice lowers ``trtol`` from its default of 7 to 1 for the whole circuit when a deck holds an XSPICE device ("Reducing trtol to 1 for xspice 'A' devices" in every loop log), and every loop deck holds the cosimulated logic and its bridges. So the loop decks ran under a truncation check seven times tighter than every other deck, and with ``chgtol`` at ten-thirds of the header's about twice as tight as the tightened control of the other decks. Over the first 24 ns of the tt whole transistor loop (deck of commit f885bd9 cut to 24 ns, run alone) the default run took 430 CPU seconds, 33 254 time points and 6441 rejected. With ``set xtrtol=7`` it took 276 seconds and 20 735 points with 724 rejected, almost every step at the 1.25 ps phase ceiling, and the clock and divider edges moved by at most 0.49 ps, a fiftieth of the 25.4 ps raw step; ``chgtol`` of 3e-18 in place of 1e-17 C moved the edges by 0.06 ps for 13% more time. KLU in place of the sparse solver took a further 6% off with the same edges to 0.002 ps, but the phase-model oscillator runs at ss_hot and ff_cold stopped under it with "doAnalyses: out of memory" before their first step, so the loop decks keep the sparse solver. Every loop deck now sets ``xtrtol`` to 7 and keeps ``chgtol`` at ten-thirds of the header's.

Tuning runs spent their time in the held DAC
   A tuning run holds one code for 5 ns, and the DAC's 279 devices, evaluated at every iteration, were five sixths of its CPU time: 12.5 CPU seconds at band 3, code 256, tt against 2.0 with vset held by a source at the level of the run's own start. The DAC's reference filters (8 us) hold vset at that level through the run. A tuning run now takes vset from its own starting operating point with the DAC on transistors (a run of 2 fs) and holds it through a source. Against the run with the DAC, at bands 0, 8 and 15 at codes 767, 512 and 64 at the three corners, the rail moved by at most 0.01 mV and the frequency by 5 to 105 ppm, the resolution of a 5 ns tuning run at 50 steps a cycle, while the run took 2 to 4 s against 6 to 23 s. The ripple and parked-buffer runs, where the supply moves, keep the DAC.

Landing run over two hours of CPU per core
   The landing run of ``.ci/run`` on commit 33a6fd1 ended in SIGNOFF FAIL on the specification check after 112 minutes and 747 CPU minutes; the part of its output on record does not name the failed row. A run of the same commit here (8 cores, empty HOME) was stopped 55 minutes into its specification check. By then the load stood at 22 to 26 on 8 cores, the tt closed loop had reached reference cycle 24 of 64 in 30 minutes, and the dco bench had finished one of its four DAC staircases a corner in 47 minutes each, the four run one after another, against a time-out of 135 minutes. The loop decks' trtol and the tuning runs' held DAC (above) cut the two largest costs, and the dco bench now runs its four DAC staircases side by side before its tuning runs; the run's other benches (model 11.4, 21.8 and 27.1 CPU minutes, tdc 18.8 and 15.2 at tt and ss_hot) were not changed.

Run in lock too short for the spur
   The first run in lock at ss_hot (every block on transistors, from 3 raw steps late at the preset code, 19 reference cycles to 81 ns) gave lock_count 0 and lock_sign 1 but no ref_spur: the measurement reads the spur only after a run has settled, and the run's phase error left the 3-step window after the start and settled at 33.8 ns, which left 10 whole cycles where 16 are needed; at ff_cold it settled at 41.6 ns and left 8. The preset runs 1100 to 1400 ppm slow there, so the integrator walks the code while the phase leaves the window. The run now lasts 32 cycles, to 133 ns, so that its last 16 cycles begin 25 ns after the later settling.

DAC staircase lost its step on d0 at ff_cold, seed 3
   The run of ``.ci/run`` on a clean clone of commit 72329b1 (80 minutes, 579.6 CPU minutes, 8 cores) ended in SIGNOFF FAIL only because the dco bench at ff_cold stopped: its DAC staircase of mismatch seed 3 lost the time step on ``d0`` at 1.93 us ("Timestep too small ... trouble with node d0"), behind the staircase's 100 ohm source and 10 fF. The deck is the one of commit 33a6fd1, whose landing run failed its specification check too. A mend that gave the staircase's bits the 2 kohm of the logic's drivers, with the same 10 fF, made it worse: the dco bench on it (commit bf7247a) lost the step on ``d0`` at ff_cold for seeds 0, 1 and 3 (at 1.226 us) and at tt for seed 1, and was taken back. With a step ceiling of 0.1 ns in place of 0.5 ns the staircase reached its end for all four seeds at tt, ss_hot and ff_cold (the twelve decks of that CI run rerun by hand with the ceiling changed, 339 to 472 s each, schematic); the staircase now takes that ceiling. The dco bench as a whole and a whole run of ``.ci/run`` were not made on it.
