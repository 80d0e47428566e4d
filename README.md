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

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| Lock from track mode, div 12 raw steps late (`loop.lock_ns`) | 44.8 ns | at most 300 ns | `loop` bench at tt | transistors |
| Settling within 3 raw steps, held to 250 ns (`loop.settle_ns`) | 44.8 ns | at most 300 ns | `loop` bench at tt | transistors |
| Initial phase error, from edge times | 11.98 raw steps | 12 | `loop` bench at tt | transistors |
| Oscillator cycles over 10 reference cycles against 160 (`loop.count_error`) | 0 | 0 | `loop` bench at tt | transistors |
| First correction reduces the error (`loop.correction_sign`) | +1 | at least 1 | `loop` bench at tt, ss_hot and ff_cold | transistors |
| Reference spur (`loop.ref_spur_dbc`) | -46.4 dBc | at most -35 dBc | `loop` bench at tt, settled part of the 250 ns run | transistors |
| Analog supply power, locked at 4.0 GHz (`loop.analog_power_mw`) | 1.30 mW | at most 32 mW (stretch 16 mW) | `loop` bench at tt | transistors |
| Raw step of the GRO | 26.7 ps | 18 to 40 ps | `loop` bench at tt | transistors |
| Gate narrower than a 200 ps gap with `swap` toggling inside it (`gate.width_shortfall_ps`) | 8.5 to 13.5 ps | at most 25 ps | `gate` bench at tt, ss_hot, ff_cold | transistors |
| DAC span, code 0 to 1023 (`dac.span_mv`) | 237.7 to 262.6 mV | at least 200 mV | `dac` bench at tt, ss_hot, ff_cold | transistors |
| DAC step at the major carry (`dac.carry_step_lsb`) | 0.80 to 1.37 LSB | at least 0.1 LSB | `dac` bench at tt, ss_hot, ff_cold | transistors |
| Logic outputs unknown after reset (`logic.unknown_outputs`) | 0 | 0 | `logic` bench (Icarus) | RTL |
| Settling at ff_cold, count error, spur | 48.9 ns, 0, -51.5 dBc | as above | `loop` bench at ff_cold | transistors |
| Lock of the same loop with every block behavioural | 44.8 ns | none | `make loop STANDIN=all` at tt | behavioural stand-ins |

At ss_hot the loop settled within 3 raw steps by 44 ns, then a bit of the GRO counter flipped at 163 ns and the loop had not settled again by the end of the run, so the rows that hold at every corner (settling, count and spur) are still open.

The reference spur comes from the time-interval error of `clk_out` edges over the settled part of the 250 ns settling run, at a time step ceiling of 5 ps, not from a separate fine-step run in lock. The lock transient of the transistor run is in `doc/lock_transient.png`, made by `doc/plots/lock_transient.py` from the bench's trace.

The specification's other rows are not met yet, and each is listed with its reason in `signoff/pending`, which CI prints.

## Using it

The project needs these tools on the path: `signoff` (the sign-off command of this machine), ngspice 45 with OSDI and `d_cosim`, Icarus Verilog 13, Verilator 5, Yosys, g++ and Python 3. `PDK_ROOT` must hold `asap7`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

Two commands set everything up. Both first run `scripts/setup.sh`, which installs g++, make and rsync from the system's packages where they are missing and matplotlib from PyPI (`requirements.txt`) for the plot generators.

| Command | What it does |
|---|---|
| `make loop` | Builds the logic, the model and the measurement tools, runs the closed loop on transistors at the typical corner (`signoff sim ... loop --corner tt`), and plots `doc/lock_transient.png` |
| `make test` | Builds everything, runs the C++ tests, the bench arithmetic tests and the logic testbenches, then `signoff run signoff/rovic.toml` |

`make plots` runs every plot generator on the figures of the last sign-off run (CI does this after `make test`). `make timing-estimate` synthesises the logic onto the kit's slow Liberty and times the word-to-code path. `make loop STANDIN=all` runs the closed loop with the behavioural stand-in of every block, and `STANDIN="dac ring"` swaps only those blocks. Figures of such a run are printed with a `behavioural_` prefix, so no specification row reads them. `make loop CORNER=ss_hot` runs another corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit per block, `rovic_analog.sp` that connects them, and the wire-load includes |
| `rtl/` | the logic: register block, TDC decoder, sequencer (band search, gain trim, acquisition, lock), PI filter with a dithered delta-sigma modulator |
| `benches/` | the `loop`, `dco`, `tdc` and `model` bench scripts, the block decks, the behavioural stand-ins, the cosimulation wrapper and the mismatch helper |
| `model/` | the C++ event-driven loop model around the Verilated logic, the waveform measurements and their known-answer tests, the logic bench |
| `flow/` | the synthesis timing estimate |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | logic testbenches in `tests/logic/`, the logic bench script, bench arithmetic tests, cases written here in `tests/cases/` |
| `doc/` | datasheet, model reference, design review table, design failures, plots and their generators |
