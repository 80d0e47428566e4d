# ROVIC

ROVIC is an integer-N digital PLL that clocks the network-on-chip fabric of a switch ASIC at 3.0, 3.5 or 4.0 GHz from a 250 MHz reference (N = 12, 14 or 16). It is designed at transistor level on the ASAP7 predictive FinFET models from one 0.7 V supply. The phase detector is a gated ring oscillator (GRO) time-to-digital converter, which holds its phase between gates, so its quantization error and stage mismatch are shaped to first order. A proportional-integral filter in synthesisable SystemVerilog sets a 10-bit R-2R DAC through a first-order delta-sigma modulator, and the DAC sets the regulated rail of a three-stage ring oscillator with a 4-bit band bank.

```
 ref_in -[refbuf]-ref-+-------------------------------------------+ clk
                      v                                           v
                 [gro_gate]-en,strobe->[gro_tdc]-phase,count->[logic]-code->[dac]-vset->[regulator]
                      ^   \-----------------sign------------->  |  |                      | vreg
                      |                                         |  +-band-----------+     v
                      |                                         +-sel,restart-+     +->[ring]-osc->[outbuf]-clk_out
                      +-div--------------------------------------------[divider]<-clk_div-----+
```

## Results

Each figure names the run that made it. "Transistors" means every analog block is the transistor subcircuit in `circuits/`, with the logic as the RTL itself through ngspice `d_cosim`. Nothing is laid out, so no figure comes from an extracted layout.

RESULTS_TABLE

The specification's other rows are not met yet, and each is listed with its reason in `signoff/pending`, which CI prints.

## Using it

The project needs these tools on the path: `signoff` (the sign-off command of this machine), ngspice 45 with OSDI and `d_cosim`, Icarus Verilog 13, Verilator 5, Yosys, g++ and Python 3 (with matplotlib for the plot only). `PDK_ROOT` must hold `asap7`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands set everything up:

| Command | What it does |
|---|---|
| `make loop` | Builds the logic and the measurement tools, runs the closed loop on transistors at the typical corner (`signoff sim ... loop --corner tt`), and plots `doc/lock_transient.png` |
| `make test` | Builds everything, runs the C++ measurement tests and the logic testbenches, then `signoff run signoff/rovic.toml` |

`make loop STANDIN=all` runs the same closed loop with the behavioural stand-in of every block, and `STANDIN="dac ring"` swaps only those blocks. Figures of such a run are printed with a `behavioural_` prefix, so no specification row reads them. `make loop CORNER=ss_hot` runs another corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit per block, `rovic_analog.sp` that connects them, and the wire-load includes |
| `rtl/` | the logic: register block, TDC decoder, PI filter with delta-sigma modulator, sequencer and its stubs |
| `benches/` | the closed-loop bench script, the gate and DAC benches, the behavioural stand-ins and the cosimulation wrapper |
| `model/` | C++ waveform measurements (edge times, lock, count, sign, spur, power, GRO decode) and their tests |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | logic testbenches in `tests/logic/`, cases written here in `tests/cases/`, deliberate-bug patches in `tests/faults/` |
| `doc/` | datasheet, design review table, design failures, plots and their generators |
