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

Each figure names the run that made it. "Transistors" means the schematic subcircuits in `circuits/` with estimated wire loads (no analog block is laid out). "Model" means the C++ loop model around the Verilated logic, fitted by the `model` bench to transistor runs of the blocks at the same corner. "Routed logic" means the logic placed and routed by the stock OpenROAD flow, timed and measured with the flow's RC extraction. Every deck runs under ngspice's own error control, with `chgtol` of 3e-18 C from the sign-off's spice includes and no forcing source, and keeps only the step ceilings its measurement needs. The loop rows below come from the CI run of commit 72329b1, the first row of the table of runs; the other rows still name the earlier runs they came from, because that CI run stopped in the dco bench at ff_cold and its other figures were not brought into this table. Rows that are not met are listed with their reasons in `signoff/pending`.

| Run | Commit | Command | Host | Minutes | CPU minutes |
|---|---|---|---|---|---|
| CI | 72329b1 | `.ci/run` on a clean clone, empty HOME: SIGNOFF FAIL, only on the dco bench at ff_cold, whose DAC staircase of seed 3 lost its step (the staircase now takes a 0.1 ns ceiling, with which its twelve decks of that run reach their end; not rerun whole, dac_staircase_ff_cold in signoff/pending); loop rows met at every corner (tt lock 189.4 ns, settle 61.4 / 56.6 / 72.9 ns, count 0, sign 1, spur -59.2 / -55.0 / -60.5 dBc, model_agreement 10.07 / 10.02 / 9.12%, power 1.47 mW); faults 4 of 4 | 8 cores, otherwise idle | 80 | 579.6 |
| loop | dcdf84e | `signoff sim -j 4 signoff/rovic.toml loop --corner C` at each corner, on the earlier ladder DAC, with the loop at the header's chgtol and the tt run to 270 ns | 8 cores at load 9 to 10 | 87, 50, 64 | 83.9, 46.7, 66.8 |
| blocks | e0ac804 | `signoff sim -j 1 signoff/rovic.toml BENCH --corner C` for dco, model, ring_bands and the regulator decks, on the earlier ladder DAC | 8 cores, shared | | 13.5, 12.0, 14.3 (dco), 11.6, 10.2, 14.7 (model) |
| tdc | c10e94b, f06a202, 8eedd78 | the same for tdc, gro_fixed, gro_hold, gro_hold_loss, gate_close, gate and refbuf | 8 cores, shared | | 16.7, 12.8, 19.6 (tdc) |
| dac | bdb137d | the same for dac, dac_glitch, dac_zout, dac_noise and dac_power_up, on the segmented DAC | 8 cores, shared | | 0.8 a corner (dac_glitch) |
| staircase | f885bd9 | the dco bench's DAC staircase alone, seed 0 at tt and seeds 0 and 2 at ss_hot and ff_cold | 8 cores, shared | 4.2 to 5.1 a seed | |
| loop, tightened control | dcdf84e | the tt whole transistor loop's deck with benches/control_tight.sp, run to 100 ns by hand | 8 cores, shared | | 53.8 |

The CI run's total is the CPU time of every command it started, as `.ci/run` prints it. Of it the loop bench took about 84 CPU minutes at tt (the whole transistor loop 71 of them, 440 492 time points at a mean step of 0.78 ps), 47 at ss_hot and 67 at ff_cold in runs of the bench alone on commit dcdf84e, so the loop bench alone reaches the 200 CPU minutes that a machine of two cores can spend within 120 minutes.

| Row | Figure | tt | ss_hot | ff_cold | Limit | Source |
|---|---|---|---|---|---|---|
| lock_typical | `loop.lock_ns` | 189.4 ns | | | at most 300 ns | CI run, transistors, the logic's lock flag in the whole closed loop from 12 raw steps late |
| lock_settle | `loop.settle_ns` | 61.4 ns | 56.6 ns | 72.9 ns | at most 300 ns | CI run; tt the whole transistor loop, ss_hot and ff_cold the settling run with a phase model for the ring, buffer and divider and every other block on transistors |
| lock_count | `loop.count_error` | 0 | 0 | 0 | 0 | CI run; tt the whole transistor loop, ss_hot and ff_cold the run in lock with every block on transistors |
| lock_sign | `loop.correction_sign` | 1 | 1 | 1 | at least 1 | CI run; the same runs as lock_count |
| ref_spur | `loop.ref_spur_dbc` | -59.2 dBc | -55.0 dBc | -60.5 dBc | at most -35 dBc | CI run; the same runs as lock_count, larger of the tones at fref and fref/2 over the last 16 cycles |
| model_agreement | `loop.step_error_pct` | 10.07% | 10.02% | 9.12% | at most 20% | CI run, model started at the run's exact start frequency and phase, against the tt whole transistor loop and the ss_hot and ff_cold settling runs |
| power_analog | `loop.analog_power_mw` | 1.47 mW | | | at most 32 mW (stretch 16) | CI run, transistors, in lock at 4.0 GHz |
| range_low | `dco.f_min_ghz` | 1.37 GHz | 1.11 GHz | 1.92 GHz | at most 3.0 GHz | blocks run, transistors |
| range_high | `dco.f_max_ghz` | 6.65 GHz | 5.57 GHz | 7.95 GHz | at least 4.0 GHz | blocks run, transistors |
| band_overlap | `dco.band_overlap_mhz` | 868 MHz | 523 MHz | 1316 MHz | at least 1 MHz | blocks run, transistors |
| dac_monotonic | `dco.dac_min_step_lsb` | 0.94 | 0.63 | 0.94 | at least 0.1 LSB | staircase run, transistors, segmented DAC, worst of the seeds run (seed 0 at tt, seeds 0 and 2 elsewhere) |
| periodic_jitter | `dco.pj_pp_ps` | 0.73 ps | 1.86 ps | 0.44 ps | at most 4 ps | blocks run, transistors |
| tdc_running_sum | `tdc.sum_error_steps` | 2.83 | 9.99 | 3.97 | at most 1.5 raw steps | tdc run, transistors, worst of 3 seeds, not met |
| bandwidth | `model.bandwidth_mhz` | 5.20 MHz | 5.31 MHz | 5.48 MHz | 5 to 10 MHz | CI run (its model bench ended), model, nearest a limit over N at 0.85, 1 and 1.15 of the trimmed gain |
| peaking | `model.peaking_db` | 1.23 dB | 1.27 dB | 1.20 dB | at most 2 dB | CI run, model, worst over N and the trim tolerance |
| lock_time | `model.lock_time_us` | 1.16 us | 0.92 us | 1.19 us | at most 1.5 us | CI run, model, reset release to the lock flag, worst over N |
| jitter | `model.jitter_ps` | 3.17 ps | 4.34 ps | 2.44 ps | at most 5 ps | CI run, model, an estimate from simulated sensitivities and device noise |
| divider_modes | `model.divide_error` | 0 | 0 | 0 | 0 | CI run, model on transistor divider counts |
| logic_bench | `logic.failures` | 0 | | | 0 | Verilated logic around the model |
| logic_reset | `logic.unknown_outputs` | 0 | | | 0 | Icarus |
| logic_setup | `flow.setup_slack_ns` | +0.2343 ns | | | at least 0 | routed logic, worst of the slow (+0.2343 ns) and fast (+0.5249 ns) libraries with 5% derate |
| logic_hold | `flow.hold_slack_ns` | +0.0193 ns | | | at least 0 | routed logic, worst of the slow (+0.0500 ns) and fast (+0.0193 ns) libraries with 5% derate |
| logic_routed | `flow.route_violations` | 0 | | | 0 | routed logic, detailed-route violations (antenna nets 0) |
| power_logic | `flow.power_mw` | 0.830 mW | | | at most 32 mW | routed logic at the typical library, the flow's power report at its default switching activity |
| goal power_total_mw | power_analog + power_logic | 2.39 mW | | | at most 32 mW | 1.56 mW of analog blocks (transistors) and 0.830 mW of logic (routed logic) |
| goal power_stretch_margin_mw | 16 - power_total_mw | 13.61 mW | | | | the stretch goal of 16 mW is met with that margin |

The flow bench prints the logic's power as the total of the flow's power report at the typical library, in mW, at the flow's default switching activity (no activity file is read). Its first run was refused by the sign-off as a figure that "seems not to be printed in mW", because 0.794 mW lies so far under the 32 mW limit, and the bench now declares the figure as printed (`as_printed`). The flow rows come from `signoff sim -j 1 signoff/rovic.toml flow` on commit 53adf57, the routed logic with the flow's RC extraction. The routed logic has 893 um2 of standard cells in a core of 2112 um2. The core is drawn at 40% utilization with padded cells, which keeps the detailed router's work short. At 50% utilization without padding the core was 1689 um2, so the layout costs 423 um2 more, 0.6% of the IP's estimated 75 291 um2. No LVS of the routed logic is run, because the flow's `make lvs` fails as installed, and no DRC beyond the detailed router's own check. The datasheet gives every flow figure in its section Layout of the logic.

The project's own rows, all from transistors. The `dco`, `ring_bands` and regulator rows come from the blocks run, the `dac` rows from the dac run, and the `tdc`, gate, reference buffer and GRO rows from the tdc run of the table of runs.

| Row | Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| bank_low | `dco.f_band15_code256_ghz` | 1.61 GHz | 1.25 GHz | 2.28 GHz | at most 3.0 GHz |
| bank_high | `dco.f_band0_code767_ghz` | 6.29 GHz | 5.31 GHz | 7.52 GHz | at least 4.6 GHz |
| locked_rail_sensitivity | `dco.kf_max_per_v` | 2.36 | 2.13 | 2.53 | at most 3.0 /V |
| supply_pin_ripple | `dco.supply_pp_mv` | 0.90 mV | | | at most 8 mV |
| buffer_park_current | `dco.park_current_ua` | 0.15 uA | 1.88 uA | 0.01 uA | at most 10 uA |
| buffer_park_level | `dco.park_clk_div_v` | 0.699 V | 0.664 V | 0.734 V | at least 0.6 V |
| buffer_ripple_delay | `dco.buffer_delay_pp_ps` | 0.25 ps | 0.34 ps | 0.18 ps | at most 0.5 ps |
| buffer_duty | `dco.duty_4p0` | 0.505 | 0.507 | 0.505 | 0.45 to 0.55 |
| gate_swap | `gate.width_shortfall_ps` | -5.0 ps | -7.5 ps | -3.4 ps | at most 25 ps |
| dac_polarity | `dac.span_mv` | 249.9 mV | 237.0 mV | 262.4 mV | at least 200 mV |
| dac_major_carry | `dac.carry_step_lsb` | 1.00 LSB | 0.89 LSB | 1.06 LSB | at least 0.1 LSB |
| dac_reference_vh, dac_reference_vl | `dac_zout` up to 250 MHz | 0.33, 0.34 ohm | 1.43, 1.03 ohm | 0.16, 0.20 ohm | at most 2 ohm |
| dac_noise | `dac_noise.dac_noise_nv` | 3.96 | 5.43 | 3.07 | at most 4 nV/rtHz, not met at ss_hot |
| dac_power_up | `dac_power_up.settle_us` | 185 us | 265 us | 119 us | at most 300 us |
| regulator_bandwidth | `regulator_ac.reg_bw_mhz` | 297 MHz | 96 MHz | 707 MHz | at least 60 MHz |
| regulator_phase_margin | `regulator_ac.reg_pm_deg` | 79.9 | 88.5 | 71.5 | at least 60 degrees |
| regulator_dropout | `regulator_ac.dropout_error_mv` | 0.30 mV | 1.35 mV | -0.21 mV | at most 5 mV |
| regulator_noise | `regulator_noise.reg_noise_nv` | 2.59 | 3.84 | 1.85 | at most 5 nV/rtHz |
| regulator_ripple | `regulator_ripple.ripple_vreg_mv` | 0.050 mV | 0.095 mV | 0.037 mV | at most 0.25 mV |
| tdc_raw_step | `tdc.raw_step_ps` | 25.7 ps | 34.3 ps | 20.2 ps | 18 to 40 ps |
| tdc_misread | `tdc.misread_words` | 1 | 2 | 2 | 0, not met |
| gate_word_delay | `gate_close.word_delay_ps` | 156 ps | 197 ps | 125 ps | at most 1000 ps |
| refbuf_duty | `refbuf.duty_pct` | 50.0% | 49.9% | 50.0% | 45 to 55% |
| gro_hold_errors | `gro_hold.hold_errors` | 0 | 0 | 0 | 0 |
| gro_hold_errors_hot | the same at 125 C, 0.735 V | 0 | 0 | 0 | 0 |
| gro_hold_cover | `gro_hold.count_steps` | 3 | 3 | 3 | at least 3 |
| gro_hold_loss | `gro_hold_loss.hold_loss_steps` | 0.0202 | 0.0289 | 0.0001 | at most 0.005 raw step, not met |
| gro_hold_loss_hot | the same at 125 C, 0.735 V | 0.0351 | 0.0333 | 0.0209 | at most 0.005 raw step, not met |
| gro_fixed_term | `gro_fixed.fixed_term_steps` | 0.0832 | 0.0773 | 0.0342 | at most 0.005 raw step a gate, not met |
| band_monotonic | `ring_bands.band_step_min_pct` | 4.43% | 4.75% | 3.94% | at least 1% |
| bank_low_hot | `ring_bands.f_band15_code256_ghz` at 125 C | 1.87 GHz | 1.25 GHz | 2.80 GHz | at most 3.0 GHz |
| bank_high_cold | `ring_bands.f_band0_code767_ghz` at -40 C | 6.15 GHz | 4.88 GHz | 7.57 GHz | at least 4.6 GHz |
| dac_glitch_256 to _768, _480 | `dac_glitch.glitch_*_lsb_ns`, worst of the ten | 0.89 | 1.26 | 0.64 | at most 2 LSB ns each |

### Margins

The margin of a row is the distance from its worst figure to the nearest limit, negative where the limit is missed. The table gives it with single wire loads (0.15 fF on every internal net), with doubled loads, and at the worst of the five corner crossings, each with the corner or crossing where it is smallest. In all three the analog rows come from the schematic and the model rows from the model fitted to it. The flow rows come from the routed logic of the `flow` bench on commit 899e0fa and have no wire-load or corner dependence, because the routed logic is timed at the library's own corners. Single loads: the full run of `.ci/run` on a clean clone of commit 46002d3, with the `tdc` bench from `signoff sim` on commit 96d2fab (its fine-step windows changed in between) and the `ring_bands` bench on commit 4da9d74. Doubled loads: `signoff run signoff/rovic.toml -D wire=double` on commit 96d2fab, and `ring_bands` on 4da9d74. Crossings: the `make crossings` runs, where the `loop` bench was not run and the `model` bench stopped before its bandwidth, peaking and lock-time rows at every crossing. The table was printed by `scripts/margins.py` from those runs, and figures that a run left only in its logs are typed in with their source. The rows that miss with doubled loads and at the crossings are discussed in the documents Wire loads and Corner crossings, and the 16-seed mismatch sweeps of the `tdc` and `dco` benches in Mismatch sweeps. These margins were taken before the band unit grew from 2.3 to 3.0 fF (commit e636710), so the rows of the `dco` and `ring_bands` benches give the earlier bank. The present figures of those rows are in the tables above.

| Row | Single loads | Doubled loads | Worst crossing |
|---|---|---|---|
| range_low | +0.732 GHz (ff_cold) | +0.739 GHz (ff_cold) | +0.0076 GHz (ff hot) |
| range_high | +1.61 GHz (ss_hot) | +1.44 GHz (ss_hot) | +3.89 GHz (ff hot, 0.665 V) |
| band_overlap | +636 MHz (ss_hot) | +638 MHz (ss_hot) | +1002 MHz (ff hot) |
| dac_monotonic | +0.124 LSB (ss_hot) | +0.124 LSB (ss_hot) | -0.75 LSB (ss, passives 0.8) |
| periodic_jitter | +2.5 ps (ss_hot) | +2.5 ps (ss_hot) | +3.02 ps (ss, passives 0.8) |
| tdc_running_sum | -8.8 steps (ss_hot) | -16 steps (ss_hot) | -10.4 steps (ss, passives 0.8) |
| bandwidth | +0.255 MHz (ss_hot) | +0.135 MHz (tt) | not read (model bench stopped) |
| peaking | +0.729 dB (tt) | +0.704 dB (ss_hot) | not read (model bench stopped) |
| lock_time | +0.396 us (ff_cold) | +0.344 us (ff_cold) | not read (model bench stopped) |
| jitter | +0.798 ps (ss_hot) | +0.112 ps (ss_hot) | +1.44 ps (ff hot, 0.665 V) |
| divider_modes | +0 cycles (ff_cold) | +0 cycles (ff_cold) | +0 cycles (ff hot, 0.665 V) |
| lock_typical | +103 ns (tt) | not measured (no lock flag within the run) | loop not run at the crossings |
| lock_settle | +227 ns (ss_hot) | +203 ns (tt) | loop not run at the crossings |
| lock_count | +0 cycles (ff_cold) | +0 cycles (ff_cold) | loop not run at the crossings |
| lock_sign | +0 (ff_cold) | +0 (ff_cold) | loop not run at the crossings |
| model_agreement | +3.93% (ff_cold) | -0.24% (ff_cold) | loop not run at the crossings |
| ref_spur | +9.79 dBc (ff_cold) | +3.67 dBc (ff_cold) | loop not run at the crossings |
| power_analog | +30.4 mW (tt) | +30.5 mW (tt) | loop not run at the crossings |
| power_analog_stretch | +14.4 mW (tt) | +14.5 mW (tt) | loop not run at the crossings |
| logic_bench | +0 checks (tt) | +0 checks (tt) | no corners |
| logic_reset | +0 outputs (tt) | +0 outputs (tt) | no corners |
| logic_setup | +0.2343 ns (slow library) | no wire-load dependence | no wire-load or corner dependence (the routed logic is timed at the library's own corners) |
| logic_hold | +0.0193 ns (fast library) | no wire-load dependence | no wire-load or corner dependence (the routed logic is timed at the library's own corners) |
| logic_routed | +0 violations | no wire-load dependence | no wire-load or corner dependence (the routed logic is timed at the library's own corners) |
| power_logic | +31.2 mW (tt) | no wire-load dependence | no wire-load or corner dependence (the routed logic is timed at the library's own corners) |
| gate_swap | +28.3 ps (ff_cold) | +30.1 ps (ff_cold) | +28.3 ps (ff, passives 1.2) |
| dac_polarity | +36.9 mV (ss_hot) | +36.9 mV (ss_hot) | +36.8 mV (ss, passives 0.8) |
| dac_major_carry | +0.727 LSB (ss_hot) | +0.727 LSB (ss_hot) | +0.38 LSB (ss, passives 0.8) |
| band_monotonic | +2.47% (ff_cold) | +2.21% (ff_cold) | +2.39% (ff hot) |
| bank_low_hot | -0.285 GHz (ff_cold temp=125) | -0.276 GHz (ff_cold temp=125) | -0.285 GHz (ff hot) |
| bank_low | +0.304 GHz (ff_cold) | +0.312 GHz (ff_cold) | -0.291 GHz (ff hot) |
| bank_high | +0.743 GHz (ss_hot) | +0.577 GHz (ss_hot) | +2.93 GHz (ss, passives 0.8) |
| locked_rail_sensitivity | +0.417 1/V (ff_cold) | +0.413 1/V (ff_cold) | +0.564 1/V (ss, passives 0.8) |
| supply_pin_ripple | +7.1 mV (tt) | +7.09 mV (tt) | +6.77 mV (ff hot) |
| buffer_park_current | +8.12 uA (ss_hot) | +8.12 uA (ss_hot) | +6.01 uA (ff hot) |
| buffer_park_level | +0.0641 V (ss_hot) | +0.0641 V (ss_hot) | +0.0637 V (ff hot, 0.665 V) |
| buffer_ripple_delay | +0.167 ps (ss_hot) | +0.14 ps (ss_hot) | +0.079 ps (ss, passives 0.8) |
| buffer_duty | +0.0434 (ss_hot) | +0.0432 (ss_hot) | +0.0398 (ff hot) |
| tdc_misread | -1 words (ss_hot) | -6 words (tt) | -3 words (ss, passives 0.8) |
| tdc_raw_step | +2.19 ps (ff_cold) | +1.68 ps (ss_hot) | +2.19 ps (ff, passives 1.2) |
| gate_word_delay | +801 ps (ss_hot) | +729 ps (ss_hot) | +786 ps (ss cold) |
| refbuf_duty | +4.95% (ss_hot) | +4.95% (ss_hot) | +4.97% (ss, passives 0.8) |
| regulator_bandwidth | +35.7 MHz (ss_hot) | +35.7 MHz (ss_hot) | +78 MHz (ss, passives 0.8) |
| regulator_phase_margin | +11.5 deg (ff_cold) | +11.5 deg (ff_cold) | +12.8 deg (ff, passives 1.2) |
| regulator_dropout | +3.65 mV (ss_hot) | +3.65 mV (ss_hot) | +4.21 mV (ss cold) |
| regulator_noise | +1.16 nV/rtHz (ss_hot) | +1.16 nV/rtHz (ss_hot) | +1.57 nV/rtHz (ss, passives 0.8) |
| regulator_ripple | +0.154 mV (ss_hot) | +0.154 mV (ss_hot) | +0.114 mV (ss, passives 0.8) |
| dac_reference_vh | +0.573 ohm (ss_hot) | +0.57 ohm (ss_hot) | +0.935 ohm (ss, passives 0.8) |
| dac_reference_vl | +0.967 ohm (ss_hot) | +0.963 ohm (ss_hot) | -0.0539 ohm (ss, passives 0.8) |
| dac_noise | -2.31 nV/rtHz (ss_hot) | -2.31 nV/rtHz (ss_hot) | -1.59 nV/rtHz (ss, passives 0.8) |
| dac_power_up | +35.5 us (ss_hot) | +35.5 us (ss_hot; the ff_cold deck stopped) | +32.4 us (ff, passives 1.2) |
| gro_hold_errors | +0 words (every corner) | +0 words (every corner) | +0 words (ff hot, 0.665 V) |
| gro_hold_errors_hot | +0 words (ff_cold temp=125 vdd=0.735) | +0 words (ff_cold temp=125 vdd=0.735) | +0 words (ff hot, 0.665 V) |
| gro_hold_cover | +0 gates (every corner) | +0 gates (every corner) | +0 gates (ff hot, 0.665 V) |
| gro_hold_loss | -0.0233 raw steps (ss_hot) | -0.0225 raw steps (ss_hot) | -0.0334 raw steps (ss, passives 0.8) |
| gro_hold_loss_hot | -0.0278 raw steps (tt temp=125 vdd=0.735) | -0.0389 raw steps (tt temp=125 vdd=0.735) | -0.0293 raw steps (ss, passives 0.8) |
| gro_fixed_term | -0.0838 raw steps (tt) | not run | not run |


The GRO, the loop and the routed logic are described in the datasheet, the model in Loop model, the review findings and what covers each in Design review, every design failure with its cause and fix in Design failures, the area estimate in Area report, the terms of the TDC's running sum in TDC error budget and the faults of the faults check in Planted faults. The plots are `doc/tuning_curves.png` (the `dco` bench at tt, ss_hot and ff_cold, transistors, from the `.ci/run` of commit 7b70cc1), `doc/lock_transient.png` (the `loop` bench at every corner from the `.ci/run` of commit 72329b1: the whole transistor loop at tt and the settling run with the phase-model ring, buffer and divider at ss_hot and ff_cold, the runs that give lock_settle and model_agreement), `doc/phase_noise.png` (the `model` bench at tt, model) and `doc/logic_layout.png` (the flow bench's routed logic, drawn with KLayout under `$PYTHON_EXE`), each made by the script of the same name in `doc/plots/`.

## Using it

The project needs these tools on the path: `signoff` (the sign-off command of this machine), ngspice 45 with OSDI and `d_cosim`, Icarus Verilog 13, Verilator 5, Yosys, OpenROAD (`openroad`), g++ and Python 3. `PDK_ROOT` must hold `asap7`, and `FLOW_HOME` must name the `flow` folder of the OpenROAD flow scripts with their ASAP7 platform. The layout plot needs KLayout's Python module (`klayout`) in the Python that `PYTHON_EXE` names. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

Two commands set everything up. Both first run `scripts/setup.sh`, which installs g++, make and rsync from the system's packages where they are missing and matplotlib from PyPI (`requirements.txt`) for the plot generators.

| Command | What it does |
|---|---|
| `make loop` | Builds the logic, the model and the measurement tools, runs the loop bench at the typical corner (`signoff sim ... loop --corner tt`, or `make loop CORNER=ss_hot`), and plots the run under `build/plots/lock_transient_loop.png`, leaving the committed plot as it is. While the bench runs it prints each stage with its minutes and, every minute, the reference cycle each closed loop has reached (`scripts/loop_follow.sh` follows the bench's progress file). At tt the bench took 59 minutes of wall time and 77.6 CPU minutes on commit 6f56978 (block fits 26.2, preset oscillator 2.8, the whole transistor loop 48.5), on 8 cores shared with other runs; `make loop` itself was not run again on a clean clone after its plot moved under build/ |
| `make test` | Builds everything, runs the C++ tests, the bench arithmetic tests and the logic testbenches, then `signoff run -j 12 signoff/rovic.toml` at a lower priority (`nice -n 10`). Twelve slots start the closed loop with the first benches, the loop and model benches take back the normal priority, and every time-out is tripled by the configuration's `patience` |

`make wire-loads` reruns every row with doubled wire loads and writes the table of Wire loads (it needs the single-load run of `make signoff` first). `make crossings` runs each block's benches at the five corner crossings and writes Corner crossings. `make sweeps` runs the `tdc` and `dco` mismatch cases over 16 seeds at every corner and writes Mismatch sweeps. These three take hours and stay outside CI. `make convergence` reruns every transient bench at its worst corner with the normal and the tightened error control and writes Convergence, also outside CI (the list of runs is `CONVERGENCE_RUNS`, which holds the tt loop, about three hours of one core with the tightened control). `make power-blocks` prints the supply power of each analog block at tt from the `power_blocks` deck in a few minutes, also outside CI (Power, Power by block). `make plots` runs every plot generator on the figures of the last sign-off run (CI does this after `make test`). `make flow` takes the logic through the stock OpenROAD flow and its sign-off timing into `build/flow`, as the `flow` bench does (23 minutes and 40 CPU-minutes on 8 cores that other simulations shared). `make area FLOW_LOG=... FLOW_RUN=...` writes the Area report from a flow bench's log. `make timing-estimate` synthesises the logic onto the kit's slow Liberty and times the word-to-code path. `make loop STANDIN=all` runs the closed loop with the behavioural stand-in of every block, and `STANDIN="dac ring"` swaps only those blocks. Figures of such a run are printed with a `behavioural_` prefix, so no specification row reads them. `make loop CORNER=ss_hot` runs another corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit per block, `rovic_analog.sp` that connects them, and the wire-load includes |
| `rtl/` | the logic: register block, TDC decoder, sequencer (band search, gain trim, acquisition, lock), PI filter with a dithered delta-sigma modulator |
| `benches/` | the `loop`, `dco`, `tdc` and `model` bench scripts, the block decks, the behavioural stand-ins, the cosimulation wrapper and the mismatch helper |
| `model/` | the C++ event-driven loop model around the Verilated logic, the waveform measurements and their known-answer tests, the logic bench |
| `flow/` | the OpenROAD flow configuration, the logic's SDC, the flow bench script, the sign-off timing script, the figure reader, and the synthesis timing estimate |
| `signoff/` | the sign-off configuration with the planted faults, the locked limits and the pending list |
| `tests/` | logic testbenches in `tests/logic/`, the logic bench script, bench arithmetic tests, cases written here in `tests/cases/`, deliberate-bug patches of the faults check in `tests/faults/` |
| `scripts/` | set-up, the runners and document generators of the wire-load, crossing and sweep runs |
| `doc/` | datasheet, model reference, design review table, design failures, TDC error budget, area report, power by block, planted faults, wire loads, corner crossings, mismatch sweeps, plots and their generators |
