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

Block benches
-------------

DAC sweep operating points
   Each ngspice ``op`` starts from scratch and reached its solution only through gmin stepping, about 0.2 s a code, and a failed op fell back to a transient op of about 25 s. A dc sweep cannot step the code, because Newton fails where a bit inverter crosses its threshold. The sweep now alters the bits in place, starts in gmin stepping (``noopiter``, ``gminfactor=3``) and solves a code whose op fails again in a run of its own with the references preset.
