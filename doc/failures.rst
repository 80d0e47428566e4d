Design failures
===============

Each entry gives what failed, its cause and the fix. Runs are named by the make target or bench that showed them.

Closed loop with behavioural stand-ins
--------------------------------------

Cycle slip at the start of track mode
   The sequencer released ``div_restart`` on a setup clock edge before the first reference edge, so the first div edge opened a div-first gate that stayed open over the falling edge. Every later gate was then opened by div, the decoder took five saturated errors and then one difference spanning six gates (-205 raw steps), and the loop only recovered after 40 ns. The wrapper now leaves the last register write for the first reference edge, so the divider is released on a reference edge, and the decoder re-primes after any gate that was still open at the falling edge instead of taking a difference across several gates.

GRO counter decoded one cycle early
   The decoder formed 14 * count + s, which assumes that the counter steps as the ring wraps from state 13 to 0. The counter is clocked by p0 rising, which is state 0 to 1, so every word latched in states 1 to 13 read 14 raw steps high against a word latched in state 0. The decoder (logic, C++ measurement and the stand-in) now subtracts one count in states 1 to 13.

Icarus time reversal
   The first cosimulation wrapper generated its register writes and output delay with Verilog delays. When ngspice rejected a time step after the Icarus shim had advanced to a Verilog event, the shim reported a time reversal and the run went on out of step. Reset and the setup clock now come from the deck, and nothing in the wrapper waits on a delay.

Divider released for the first 80 ps
   The logic's outputs read 0 in ngspice until the cosimulation is first called, and the 80 ps output delay kept the reset state from the pins until then. The kicked ring clocked the released divider, and the spurious first div edge opened a div-first gate before any reference edge. The output delay was moved out of the wrapper, and the pins start at their reset and preset levels through ``.ic``.

Swapping in the transistor ring, output buffer and divider
-----------------------------------------------------------

Time step too small where div falls
   With the transistor ring, buffer and divider and the other blocks still behavioural, the transient stopped with "Timestep too small" (time step 6e-24 s) exactly where the transistor divider's ``div`` fell into the behavioural gate's bridge (at 11.3, 14.9 and 74.9 ns in three runs with different cosimulation delays). The gate, GRO and reference buffer were swapped in together with the oscillator and divider, so no bridge of a stand-in reads a transistor edge.

Behavioural output buffer into the transistor divider
   With only the divider on transistors, the transient stopped with "Timestep too small" at the end of a 15 ps bridge edge of the behavioural buffer's ``clk_div``. The ring, buffer and divider were swapped in together instead.
