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

Each figure names the run that made it. "Transistors" means the schematic subcircuits in `circuits/` (nothing is laid out, so no figure comes from an extracted layout). "Model" means the C++ loop model around the Verilated logic, fitted by the `model` bench to transistor runs of the blocks at the same corner. The full run is `signoff run signoff/rovic.toml` by `.ci/run` on a clean clone of commit 8b90b92. Benches changed after it were run again alone with `signoff sim signoff/rovic.toml BENCH --corner C` on the final sources, and those figures say so. Rows that are not met are listed with their reasons in `signoff/pending`.

| Row | Figure | tt | ss_hot | ff_cold | Limit | Run, source |
|---|---|---|---|---|---|---|
| lock_typical | `loop.lock_ns` | 52.9 ns | | | at most 300 ns | transistors; the full run read the logic's lock flag, which cannot rise within its 135 ns, and printed no value, so the bench takes lock_ns from the same edge times as settle_ns again |
| lock_settle | `loop.settle_ns` | 52.9 ns | 172.6 ns | 112.9 ns | at most 300 ns | full run; tt transistors, ss_hot and ff_cold settling run with a fitted ring, buffer and divider |
| lock_count | `loop.count_error` | 0 | 1 | 0 | 0 | full run, transistors |
| lock_sign | `loop.correction_sign` | 1 | 1 | 1 | at least 1 | full run, transistors |
| ref_spur | `loop.ref_spur_dbc` | -28.6 dBc (fref/2), -46.7 dBc (fref); -33.7 dBc (fref/2) in a 250 ns run outside CI | not measured | not measured | at most -35 dBc | full run, transistors; the fref/2 tone misses at tt and is not read at ss_hot and ff_cold (see pending) |
| power_analog | `loop.analog_power_mw` | 1.56 mW | | | at most 32 mW (stretch 16) | full run, transistors |
| range_low | `dco.f_min_ghz` | 1.65 GHz | 1.35 GHz | 2.32 GHz* | at most 3.0 GHz | `dco` bench alone, transistors |
| range_high | `dco.f_max_ghz` | 6.73 GHz | 5.63 GHz | 8.09 GHz* | at least 4.0 GHz | `dco` bench alone, transistors |
| band_overlap | `dco.band_overlap_mhz` | 1036 MHz | 638 MHz | 1506 MHz* | at least 1 MHz | `dco` bench alone, transistors |
| dac_monotonic | `dco.dac_min_step_lsb` | 0.73 | 0.22 | 0.61** | at least 0.1 LSB | `dco` bench alone, transistors, worst of 3 seeds |
| periodic_jitter | `dco.pj_pp_ps` | 0.68 ps | 1.37 ps | 0.85 ps* | at most 4 ps | `dco` bench alone, transistors |
| tdc_running_sum | `tdc.sum_error_steps` | 23.8 | 39.8 | 40.0 | at most 1.5 raw steps | full run, transistors, worst of 3 seeds |
| bandwidth | `model.bandwidth_mhz` | 6.92 MHz | 8.03 MHz | 6.88 MHz | 5 to 10 MHz | `model` bench alone, model |
| peaking | `model.peaking_db` | 1.04 dB | 1.06 dB | 1.04 dB | at most 2 dB | `model` bench alone, model |
| lock_time | `model.lock_time_us` | 1.04 us | 0.88 us | 1.13 us | at most 1.5 us | `model` bench alone, model |
| jitter | `model.jitter_ps` | 3.09 ps | 4.17 ps | 2.37 ps | at most 5 ps | `model` bench alone, model, an estimate from simulated sensitivities and device noise |
| divider_modes | `model.divide_error` | 0 | 0 | 0 | 0 | `model` bench alone, model on transistor divider counts |
| model_agreement | `loop.step_error_pct` | not measured | | | at most 20% | |
| logic_bench | `logic.failures` | 0 | | | 0 | full run, Verilated logic around the model |
| logic_reset | `logic.unknown_outputs` | 0 | | | 0 | full run, Icarus |

\* ff_cold figures of the `dco` bench come from a run of the same ring, buffer and decoupling before the DAC revision was merged, with a two-code stand-in for the DAC sweep. The `dco` bench on the final sources did not finish at ff_cold within its 50-minute budget of that time, because the operating points of two mismatch seeds fall back to a transient (about 25 minutes each); the seeds now run two at a time and the budget is 90 minutes. \*\* smallest step of the nominal sweep and seeds 1 and 2 of that unfinished run at ff_cold; seed 3 was not finished.

The project's own rows:

| Row | Figure | tt | ss_hot | ff_cold | Limit | Run |
|---|---|---|---|---|---|---|
| gate_swap | `gate.width_shortfall_ps` | 10.9 ps | 14.0 ps | 8.9 ps | at most 25 ps | full run |
| dac_polarity | `dac.span_mv` | 249.9 mV | 236.9 mV | 262.4 mV | at least 200 mV | full run |
| dac_major_carry | `dac.carry_step_lsb` | 0.89 LSB | 0.83 LSB | 0.90 LSB | at least 0.1 LSB | full run |
| dac_reference_vh, dac_reference_vl | `dac_zout` up to 250 MHz | 0.33, 0.34 ohm | 1.43, 1.03 ohm | 0.16, 0.20 ohm | at most 2 ohm | full run |
| dac_noise | `dac_noise.dac_noise_nv` | 4.71 | 6.31 | 3.67 | at most 4 nV/rtHz | full run |
| dac_power_up | `dac_power_up.settle_us` | 185 us | 265 us | 119 us | at most 300 us | `dac_power_up` deck alone |
| regulator_bandwidth | `regulator_ac.reg_bw_mhz` | 297 MHz | 96 MHz | 707 MHz | at least 60 MHz | full run |
| regulator_phase_margin | `regulator_ac.reg_pm_deg` | 79.9 | 88.5 | 71.5 | at least 60 degrees | full run |
| regulator_noise | `regulator_noise.reg_noise_nv` | 2.59 | 3.84 | 1.85 | at most 5 nV/rtHz | full run |
| tdc_raw_step | `tdc.raw_step_ps` | 26.3 ps | 33.9 ps | 20.4 ps | 18 to 40 ps | full run |
| tdc_misread | `tdc.misread_words` | 1 | 5 | 3 | 0 | full run, worst of 3 seeds |
| gate_word_delay | `gate_close.word_delay_ps` | 165 ps | 212 ps | 132 ps | at most 1000 ps | full run |
| refbuf_duty | `refbuf.duty_pct` | 50.0% | 49.9% | 50.0% | 45 to 55% | full run |

The GRO and the loop are described in `doc/datasheet.rst`, the model in `doc/model.rst`, the review findings and what covers each in `doc/design_review.rst`, and every design failure with its cause and fix in `doc/failures.rst`. The plots are `doc/tuning_curves.png` (the `dco` bench at tt, transistors), `doc/lock_transient.png` (the `loop` bench at tt in the full run, transistors) and `doc/phase_noise.png` (the `model` bench at tt, model), each made by the script of the same name in `doc/plots/`.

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
