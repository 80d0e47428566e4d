#include "analysis.hpp"
#include "cli.hpp"
#include "fit.hpp"
#include "loop.hpp"
#include "measure.hpp"
#include "sequences.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <string>

namespace {

using namespace rovic;

const char* const usage =
    "usage: rovic_model MODE --fit FILE --n N [options]\n"
    "modes:\n"
    "  cold      reset release to the lock flag, band search and gain trim included\n"
    "  loop      closed-loop bandwidth, peaking and jitter after the cold start\n"
    "  step      phase error a reference cycle from track mode (--csv needed)\n"
    "  divider   largest divide error over 16 output periods\n"
    "  spur      tones at fref and fref/2 over 16-cycle windows in lock, after the cold start\n"
    "options:\n"
    "  --band B --code C --gainmul M   track-mode presets (step; loop starts from them in place of the cold start)\n"
    "  --late-steps S   first div edge S raw steps beyond the set point (track starts, default 12)\n"
    "  --cycles K       reference cycles of the step run (default 63)\n"
    "  --start-hz F     step: scales the ring so that it runs at F at the preset code\n"
    "  --watchdog K     reference cycles allowed to reach lock (default 4000)\n"
    "  --seed S         seed of the noise sources (default 1)\n"
    "  --windows W      16-cycle windows of the spur run (default 64)\n"
    "  --noise 0|1      device and reference noise in the time-domain run (default 1, 0 for step and spur)\n"
    "  --csv PATH       phase noise by source (loop) or phase error a cycle (step)\n";

struct Options {
    std::string mode;
    std::string fit;
    int n = 0;
    int band = -1;
    int code = -1;
    int gain_mul = -1;
    double late_steps = 12;
    double start_hz = 0;
    long cycles = 63;
    long watchdog = 4000;
    long seed = 1;
    long windows = 64;
    int noise = -1;
    std::string csv;
};

Options parse(int argc, char** argv)
{
    if (argc < 2)
        throw BadInput("no mode given");
    Options options;
    options.mode = argv[1];
    if (options.mode != "cold" && options.mode != "loop" && options.mode != "step" && options.mode != "divider" &&
        options.mode != "spur")
        throw BadInput("unknown mode " + options.mode);

    read_options(argc - 1, argv + 1, [&](const std::string& option, const std::string& value) {
        if (option == "--fit") options.fit = value;
        else if (option == "--n") options.n = whole(option, value);
        else if (option == "--band") options.band = whole(option, value);
        else if (option == "--code") options.code = whole(option, value);
        else if (option == "--gainmul") options.gain_mul = whole(option, value);
        else if (option == "--late-steps") options.late_steps = number(option, value);
        else if (option == "--cycles") options.cycles = whole(option, value);
        else if (option == "--start-hz") options.start_hz = number(option, value);
        else if (option == "--watchdog") options.watchdog = whole(option, value);
        else if (option == "--seed") options.seed = whole(option, value);
        else if (option == "--windows") options.windows = whole(option, value);
        else if (option == "--noise") options.noise = whole(option, value);
        else if (option == "--csv") options.csv = value;
        else return false;
        return true;
    });

    if (options.fit.empty() || options.n == 0)
        throw BadInput("--fit and --n are required");
    divider_mode(options.n);
    const int presets = (options.band >= 0) + (options.code >= 0) + (options.gain_mul >= 0);
    if (presets != 0 && presets != 3)
        throw BadInput("--band, --code and --gainmul go together");
    if (presets && (options.band > 15 || options.code > 1023 || options.gain_mul > 255))
        throw BadInput("--band, --code or --gainmul out of range");
    if (options.mode == "step" && (!presets || options.csv.empty()))
        throw BadInput("step needs --band, --code, --gainmul and --csv");
    if (options.start_hz != 0 && (options.mode != "step" || options.start_hz < 0))
        throw BadInput("--start-hz is a positive frequency of the step mode");
    if (options.noise != -1 && options.noise != 0 && options.noise != 1)
        throw BadInput("--noise takes 0 or 1");
    if (options.noise == -1)
        options.noise = options.mode == "step" || options.mode == "spur" ? 0 : 1;
    if (options.cycles < 1 || options.watchdog < 1 || options.windows < 1 || options.seed < 0)
        throw BadInput("--cycles, --watchdog and --windows must be positive, --seed not negative");
    return options;
}

void figure(const std::string& name, double value, const char* format = "%.4g")
{
    char text[64];
    std::snprintf(text, sizeof text, format, value);
    std::cout << name << " = " << text << '\n';
}

void note(const std::string& text)
{
    std::cout << "note: " << text << '\n';
}

LoopOptions loop_options(const Options& options)
{
    LoopOptions loop;
    loop.noise = options.noise == 1;
    loop.seed = static_cast<std::uint64_t>(options.seed);
    return loop;
}

int cold(const Fit& fit, const Options& options)
{
    Loop loop(fit, loop_options(options));
    start_cold(loop, options.n);
    const Outcome outcome = run_to_lock(loop, options.n, options.watchdog);

    note("figures come from the model (event-driven loop with the Verilated logic) on the fit " + fit.source +
         ", corner " + fit.corner);
    if (outcome.locked)
        figure("lock_time_us", outcome.lock_time * 1e6);
    figure("lock", outcome.locked ? 1 : 0, "%.0f");
    figure("error_code", outcome.error_code, "%.0f");
    figure("band", outcome.band, "%.0f");
    figure("code", std::round(outcome.code), "%.0f");
    figure("gainmul", outcome.gain_multiplier, "%.0f");
    figure("residual_ppm", outcome.residual_ppm, "%.1f");
    if (!outcome.locked) {
        std::cerr << "rovic_model: no lock flag within " << options.watchdog << " reference cycles of reset release"
                  << (outcome.error ? " (error code " + std::to_string(outcome.error_code) + ")" : "") << '\n';
        return 1;
    }
    return 0;
}

constexpr long simulated_cycles = 32768;

// div edges sample the output once a reference cycle, so the band must stay below fref/2
double simulated_jitter(const std::vector<double>& div, double fref)
{
    if (div.size() < 16384)
        throw std::runtime_error("too few div edges in lock for a spectrum");
    const double period = mean_period(div);
    if (std::fabs(period * fref - 1) > 1e-4)
        throw std::runtime_error("the div period in lock is " + std::to_string(period * 1e9) + " ns, not the reference's");
    return edge_jitter(div, fref, 1e5, 1e8, 8192);
}

int loop_mode(const Fit& fit, const Options& options)
{
    Loop loop(fit, loop_options(options));
    const bool preset = options.band >= 0;
    if (preset) {
        loop.align_first_div((8 + options.late_steps) * fit.gro_step);
        start_track(loop, options.n, options.band, options.code, options.gain_mul);
        loop.run(300);
    } else {
        start_cold(loop, options.n);
        const Outcome outcome = run_to_lock(loop, options.n, options.watchdog);
        if (!outcome.locked)
            throw std::runtime_error("the cold start reached no lock flag within " + std::to_string(options.watchdog) +
                                     " reference cycles" +
                                     (outcome.error ? " (error code " + std::to_string(outcome.error_code) + ")" : ""));
        loop.run(200);
        if (!loop.outputs().lock)
            throw std::runtime_error("lock was lost within 200 reference cycles of the cold start");
    }

    // output time error at the div edges of a long run in lock, for the simulated spectrum
    const std::size_t first_div = loop.div_edges().size();
    const std::size_t first_cycle = loop.history().size();
    loop.run(simulated_cycles);
    const std::vector<double> div(loop.div_edges().begin() + static_cast<long>(first_div), loop.div_edges().end());
    const double simulated = simulated_jitter(div, fit.fref);
    int code_low = dac_codes - 1;
    int code_high = 0;
    for (std::size_t k = first_cycle; k < loop.history().size(); ++k) {
        code_low = std::min(code_low, loop.history()[k].outputs.code);
        code_high = std::max(code_high, loop.history()[k].outputs.code);
    }
    const double step_error = code_high > code_low ? dac_step_error(fit, code_low, code_high) : 0.0;

    // operating point after the start
    const int band = loop.outputs().band;
    const int code = static_cast<int>(std::lround(mean_code(loop, 64)));
    const int gain_mul = loop.logic().gain_multiplier();
    const double code_gain = loop.oscillator().code_gain(band, code);
    const double vreg = Regulator(fit).rail_for(fit.vset.at(static_cast<std::size_t>(code)));
    const double rail_gain = loop.oscillator().rail_gain(band, vreg);
    const LoopFilter filter = measure_filter(gain_mul);
    const double g = detector_gain(fit, code_gain, options.n);

    const Response trimmed = LinearLoop(fit, filter, g, 1.0).response();
    const Response low = LinearLoop(fit, filter, g, 0.85).response();
    const Response high = LinearLoop(fit, filter, g, 1.15).response();
    const LinearLoop linear(fit, filter, g, 1.0);
    const NoiseBudget budget = noise_budget(fit, linear, options.n, code_gain, rail_gain);
    const NoiseBudget budget_low = noise_budget(fit, LinearLoop(fit, filter, g, 0.85), options.n, code_gain, rail_gain);

    note("figures come from the model (event-driven loop with the Verilated logic, then its linear transfer) on the fit " +
         fit.source + ", corner " + fit.corner);
    if (preset)
        note("the loop started in track mode from the given band, code and gain multiplier, with the first div edge "
             "--late-steps beyond the set point, not from the cold start");
    else
        note("the gain multiplier is the logic's own trim in the model's cold start");
    note("jitter is an estimate from simulated sensitivities and device noise (fitted ring phase noise, rail noise, "
         "first-order shaped DAC and TDC quantization, reference floor), integrated from 100 kHz to 100 MHz");
    if (options.noise)
        note("jitter_simulated_ps is the same estimate taken from the div edges of " + std::to_string(simulated_cycles) +
             " reference cycles of the event-driven run in lock, with the fitted noise and the RTL's own quantization, "
             "summed over their spectrum from 100 kHz to 100 MHz");
    else
        note("the event-driven run was noiseless, so it gives no simulated jitter");
    note("code_low and code_high span the codes of those cycles, and dac_step_error_lsb is the largest departure of "
         "one DAC step between them from the mean step, which the linear estimate takes");
    figure("band", band, "%.0f");
    figure("code", code, "%.0f");
    figure("gainmul", gain_mul, "%.0f");
    figure("kp_codes_per_step", filter.proportional + filter.proportional_next);
    figure("kp_next_codes_per_step", filter.proportional_next);
    figure("ki_codes_per_step", filter.integral);
    figure("code_latency_cycles", filter.latency, "%.0f");
    figure("detector_gain_steps_per_code", g);
    figure("bandwidth_mhz", trimmed.bandwidth / 1e6);
    figure("peaking_db", trimmed.peaking_db, "%.3f");
    figure("bandwidth_low_mhz", low.bandwidth / 1e6);
    figure("peaking_low_db", low.peaking_db, "%.3f");
    figure("bandwidth_high_mhz", high.bandwidth / 1e6);
    figure("peaking_high_db", high.peaking_db, "%.3f");
    figure("jitter_ps", budget.total_jitter * 1e12, "%.3f");
    for (std::size_t s = 0; s < budget.sources.size(); ++s)
        figure("jitter_" + budget.sources[s] + "_ps", budget.jitter[s] * 1e12, "%.3f");
    figure("jitter_low_ps", budget_low.total_jitter * 1e12, "%.3f");
    if (options.noise)
        figure("jitter_simulated_ps", simulated * 1e12, "%.3f");
    figure("code_low", code_low, "%.0f");
    figure("code_high", code_high, "%.0f");
    figure("dac_step_error_lsb", step_error, "%.2f");

    if (!options.csv.empty()) {
        std::ofstream csv(options.csv);
        if (!csv)
            throw BadInput("cannot write " + options.csv);
        csv << "# phase noise at the output by source, dBc/Hz, from the model on the fit " << fit.source << '\n';
        csv << "frequency_hz";
        for (const auto& source : budget.sources)
            csv << ',' << source;
        csv << ",total\n";
        for (std::size_t i = 0; i < budget.frequency.size(); ++i) {
            csv << budget.frequency[i];
            for (const auto& line : budget.ssb_dbc)
                csv << ',' << line[i];
            csv << ',' << budget.total_dbc[i] << '\n';
        }
        if (!csv)
            throw std::runtime_error("writing " + options.csv + " failed");
    }
    return 0;
}

int step(const Fit& fit, const Options& options)
{
    Loop loop(fit, loop_options(options));
    if (options.start_hz > 0)
        figure("preset_error_ppm", match_start(loop, options.band, options.code, options.start_hz), "%.1f");
    const double setpoint = 8;
    loop.align_first_div((setpoint + options.late_steps) * fit.gro_step);
    start_track(loop, options.n, options.band, options.code, options.gain_mul);
    const double start = loop.time();
    loop.run(options.cycles + 8);

    const auto samples = phase_errors(loop.ref_edges(), loop.div_edges(), 1 / fit.fref, fit.gro_step, setpoint,
                                      start, loop.time());
    const PhaseSample* first = first_paired(samples);
    if (!first)
        throw std::runtime_error("no div edge paired with a reference edge in the step run");

    std::ofstream csv(options.csv);
    if (!csv)
        throw BadInput("cannot write " + options.csv);
    csv << "# phase error from edge times, raw steps beyond the set point, from the model on the fit " << fit.source
        << '\n';
    csv << "cycle,ref_time_s,error_steps\n";
    long cycle = 0;
    for (const auto& sample : samples) {
        if (sample.pairing != Pairing::paired)
            continue;
        char line[96];
        std::snprintf(line, sizeof line, "%ld,%.6e,%.4f\n", cycle++, sample.ref_time, sample.error_steps);
        csv << line;
        if (cycle >= options.cycles)
            break;
    }
    if (!csv)
        throw std::runtime_error("writing " + options.csv + " failed");

    note("figures come from the model (event-driven loop with the Verilated logic) on the fit " + fit.source +
         ", corner " + fit.corner + ", from track mode");
    figure("initial_error_steps", first->error_steps, "%.3f");
    figure("cycles", static_cast<double>(cycle), "%.0f");
    return 0;
}

int spur(const Fit& fit, const Options& options)
{
    constexpr int window_cycles = 16;
    Loop loop(fit, loop_options(options));
    const bool preset = options.band >= 0;
    if (preset) {
        loop.align_first_div((8 + options.late_steps) * fit.gro_step);
        start_track(loop, options.n, options.band, options.code, options.gain_mul);
        loop.run(300);
    } else {
        start_cold(loop, options.n);
        const Outcome outcome = run_to_lock(loop, options.n, options.watchdog);
        if (!outcome.locked)
            throw std::runtime_error("the cold start reached no lock flag within " + std::to_string(options.watchdog) +
                                     " reference cycles");
        loop.run(200);
    }
    if (!loop.outputs().lock)
        throw std::runtime_error("the loop is not in lock where the spur windows begin");

    // windows start on a reference edge, with one spare cycle at the end
    loop.record_osc(true);
    loop.run(1);
    const double start = loop.ref_edges().back();
    const std::size_t first_cycle = loop.history().size();
    loop.run(options.windows * window_cycles + 2);
    loop.record_osc(false);
    if (!loop.outputs().lock)
        throw std::runtime_error("lock was lost inside the spur windows");
    const SpurWindows tones = spur_windows(loop.osc_edges(), start, 1 / fit.fref, window_cycles,
                                           static_cast<int>(options.windows));

    // code swing from one cycle to the next, over the same cycles
    int swing = 0;
    const auto& history = loop.history();
    for (std::size_t k = first_cycle + 1; k < history.size(); ++k)
        swing = std::max(swing, std::abs(history[k].outputs.code - history[k - 1].outputs.code));

    note("figures come from the model (event-driven loop with the Verilated logic) on the fit " + fit.source +
         ", corner " + fit.corner + (preset ? ", from track mode" : ", after the cold start"));
    note("the spur is read from the model's oscillator edges as the loop bench reads transistor edges: tones at fref "
         "and fref/2 fitted over " + std::to_string(window_cycles) + "-cycle windows, worst and power mean over " +
         std::to_string(options.windows) + " consecutive windows" +
         (options.noise ? ", with device and reference noise" : ", noiseless like a transistor transient"));
    figure("spur_windows", static_cast<double>(tones.windows), "%.0f");
    figure("spur_dbc", tones.worst_dbc(), "%.2f");
    figure("spur_fref_dbc", tones.reference_worst_dbc, "%.2f");
    figure("spur_half_dbc", tones.half_worst_dbc, "%.2f");
    figure("spur_fref_mean_dbc", tones.reference_mean_dbc, "%.2f");
    figure("spur_half_mean_dbc", tones.half_mean_dbc, "%.2f");
    figure("code_swing", swing, "%.0f");
    figure("f_osc_ghz", mean_frequency(loop.osc_edges(), start, start + tones.windows * window_cycles / fit.fref) / 1e9,
           "%.6f");
    return 0;
}

int divider(const Fit& fit, const Options& options)
{
    Divider divider(fit);
    divider.set_mode(divider_mode(options.n));
    divider.release();

    // the oscillator's own edges, counted between div edges
    int worst = 0;
    int count = 0;
    int periods = 0;
    bool started = false;
    for (long edge = 0; periods < 16 && edge < 64L * 32; ++edge) {
        ++count;
        if (divider.clock()) {
            if (started) {
                worst = std::max(worst, std::abs(count - options.n));
                ++periods;
            }
            started = true;
            count = 0;
        }
    }
    if (periods < 16)
        throw std::runtime_error("the divider gave fewer than 16 output periods");

    note("figures come from the model's divider run with the fitted counts of " + fit.source + ", corner " +
         fit.corner);
    figure("divide_error", worst, "%.0f");
    return 0;
}

}

int main(int argc, char** argv)
{
    return run_tool("rovic_model", usage, argc, argv, [&]() {
        const Options options = parse(argc, argv);
        const Fit fit = read_fit(options.fit);
        if (options.mode == "cold")
            return cold(fit, options);
        if (options.mode == "loop")
            return loop_mode(fit, options);
        if (options.mode == "step")
            return step(fit, options);
        if (options.mode == "spur")
            return spur(fit, options);
        return divider(fit, options);
    });
}
