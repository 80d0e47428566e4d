#include "cli.hpp"
#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

namespace {

const char* const usage =
    "usage: loop_measure --wave FILE --step-ps X [--setpoint 8] [--n 16] [--fref-mhz 250]\n"
    "                    [--vdd 0.7] [--window 3] [--min-cycles 10] [--ref v(ref)] [--div v(div)]\n"
    "                    [--osc v(clk_out)] [--code-prefix v(d] [--supply i(vdd)] [--trace FILE]\n"
    "                    [--begin-ns T] [--start-steps X] [--start-tolerance 1] [--spur-begin-ns T]\n"
    "                    [--spur-cycles 16] [--supply-pin none] [--lock-flag none] [--count-begin-ns T]\n"
    "A column given as none is not read, and the figures that need it are skipped.\n"
    "With --start-steps the tool fails unless the first phase error is X within the tolerance.\n"
    "With --lock-flag, lock_ns is the rise of that column held to the end of the run.\n"
    "The count starts where the loop settles, or at --count-begin-ns if that is later.\n";

constexpr int code_bits = 10;
constexpr int count_periods = 10;

struct Options {
    std::string wave;
    std::string trace;
    double step_ps = 0;
    double begin_ns = 0;
    double start_steps = 0;
    bool check_start = false;
    double start_tolerance = 1;
    double spur_begin_ns = 0;
    double count_begin_ns = 0;
    int spur_cycles = 16;
    std::string supply_pin = "none";
    std::string lock_flag = "none";
    double setpoint = 8;
    int n = 16;
    double fref_mhz = 250;
    double vdd = 0.7;
    double window = 3;
    int min_cycles = 10;
    std::string ref = "v(ref)";
    std::string div = "v(div)";
    std::string osc = "v(clk_out)";
    std::string code_prefix = "v(d";
    std::string supply = "i(vdd)";
};

Options parse_options(int argc, char** argv)
{
    Options options;
    bool have_step = false;
    rovic::read_options(argc, argv, [&](const std::string& option, const std::string& value) {
        if (option == "--wave") options.wave = value;
        else if (option == "--trace") options.trace = value;
        else if (option == "--step-ps") { options.step_ps = rovic::number(option, value); have_step = true; }
        else if (option == "--setpoint") options.setpoint = rovic::number(option, value);
        else if (option == "--n") options.n = rovic::whole(option, value);
        else if (option == "--fref-mhz") options.fref_mhz = rovic::number(option, value);
        else if (option == "--vdd") options.vdd = rovic::number(option, value);
        else if (option == "--window") options.window = rovic::number(option, value);
        else if (option == "--min-cycles") options.min_cycles = rovic::whole(option, value);
        else if (option == "--ref") options.ref = value;
        else if (option == "--div") options.div = value;
        else if (option == "--osc") options.osc = value;
        else if (option == "--code-prefix") options.code_prefix = value;
        else if (option == "--supply") options.supply = value;
        else if (option == "--begin-ns") options.begin_ns = rovic::number(option, value);
        else if (option == "--start-steps") { options.start_steps = rovic::number(option, value); options.check_start = true; }
        else if (option == "--start-tolerance") options.start_tolerance = rovic::number(option, value);
        else if (option == "--spur-begin-ns") options.spur_begin_ns = rovic::number(option, value);
        else if (option == "--count-begin-ns") options.count_begin_ns = rovic::number(option, value);
        else if (option == "--spur-cycles") options.spur_cycles = rovic::whole(option, value);
        else if (option == "--supply-pin") options.supply_pin = value;
        else if (option == "--lock-flag") options.lock_flag = value;
        else return false;
        return true;
    });

    if (options.wave.empty())
        throw rovic::BadInput("--wave is required");
    if (!have_step || options.step_ps <= 0)
        throw rovic::BadInput("--step-ps is required and must be positive");
    if (options.n <= 0 || options.fref_mhz <= 0 || options.vdd <= 0)
        throw rovic::BadInput("--n, --fref-mhz and --vdd must be positive");
    if (options.window < 0 || options.min_cycles < 1)
        throw rovic::BadInput("--window must not be negative and --min-cycles must be at least 1");
    if (options.start_tolerance < 0 || options.spur_cycles < 2 || options.spur_cycles % 2 != 0)
        throw rovic::BadInput("--start-tolerance must not be negative and --spur-cycles must be even and at least 2");
    if (options.ref == "none" || options.div == "none")
        throw rovic::BadInput("--ref and --div cannot be none");
    return options;
}

bool used(const std::string& name)
{
    return name != "none";
}

std::string bit_name(const std::string& prefix, int bit)
{
    long open = 0;
    for (const char c : prefix)
        open += c == '(' ? 1 : c == ')' ? -1 : 0;
    return prefix + std::to_string(bit) + (open > 0 ? ")" : "");
}

std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

struct Report {
    std::vector<std::pair<std::string, std::string>> figures;
    std::vector<std::string> notes;

    void figure(const std::string& name, const std::string& value) { figures.emplace_back(name, value); }
    void note(const std::string& text) { notes.push_back(text); }
};

int run(const Options& options)
{
    const rovic::Waveform wave = rovic::read_waveform(options.wave);
    const auto& time = wave.time();

    // columns
    const auto& ref = wave.column(options.ref);
    const auto& div = wave.column(options.div);
    const std::vector<double>* osc = used(options.osc) ? &wave.column(options.osc) : nullptr;
    const std::vector<double>* supply = used(options.supply) ? &wave.column(options.supply) : nullptr;
    const std::vector<double>* supply_pin = used(options.supply_pin) ? &wave.column(options.supply_pin) : nullptr;
    const std::vector<double>* lock_flag = used(options.lock_flag) ? &wave.column(options.lock_flag) : nullptr;
    std::vector<const std::vector<double>*> bits;
    if (used(options.code_prefix))
        for (int bit = 0; bit < code_bits; ++bit)
            bits.push_back(&wave.column(bit_name(options.code_prefix, bit)));

    const double period = 1e-6 / options.fref_mhz;
    const double step = options.step_ps * 1e-12;
    const double threshold = 0.5 * options.vdd;
    const double begin = time.front();
    const double end = time.back();

    // edges
    // reference edges before --begin-ns (a priming gate) are left out
    auto ref_edges = rovic::crossings(time, ref, threshold, rovic::Slope::rising);
    ref_edges.erase(ref_edges.begin(), std::lower_bound(ref_edges.begin(), ref_edges.end(), options.begin_ns * 1e-9));
    const auto div_edges = rovic::crossings(time, div, threshold, rovic::Slope::rising);
    if (ref_edges.empty())
        throw rovic::BadInput(options.wave + ": no rising edge on " + options.ref);
    std::vector<double> osc_edges;
    if (osc)
        osc_edges = rovic::crossings(time, *osc, threshold, rovic::Slope::rising);

    // phase error and settling
    Report report;
    const auto samples = rovic::phase_errors(ref_edges, div_edges, period, step, options.setpoint, begin, end);
    const auto settling = rovic::settle(samples, options.window, static_cast<std::size_t>(options.min_cycles));
    const rovic::PhaseSample* initial = rovic::first_paired(samples);

    if (options.check_start) {
        if (!initial)
            throw rovic::BadInput("the start error cannot be checked because no ref edge has a div edge paired with it");
        rovic::check_start(initial->error_steps, options.start_steps, options.start_tolerance);
    }

    const std::string names = lock_flag ? "settle_ns" : "lock_ns and settle_ns";
    if (settling.settled) {
        if (!lock_flag)
            report.figure("lock_ns", format("%.3f", settling.time * 1e9));
        report.figure("settle_ns", format("%.3f", settling.time * 1e9));
    } else if (!initial) {
        report.note(names + " not measured because no div edge lies within half a reference period of a ref edge");
    } else {
        report.note(names + " not measured because the phase error is last outside " +
                    format("%g", options.window) + " steps at " + format("%.3f", settling.last_excursion_time * 1e9) +
                    " ns, which leaves " + std::to_string(settling.cycles_left) + " reference cycles (" +
                    std::to_string(options.min_cycles) + " needed)");
    }

    if (lock_flag) {
        const auto rise = rovic::flag_rise(time, *lock_flag, threshold);
        if (rise.held)
            report.figure("lock_ns", format("%.3f", rise.time * 1e9));
        else
            report.note("lock_ns not measured because " + options.lock_flag + (rise.rises == 0 ? " never rises" : " falls again before the end"));
    }

    if (initial)
        report.figure("initial_error_steps", format("%.3f", initial->error_steps));
    else
        report.note("initial_error_steps not measured because no ref edge has a div edge paired with it");

    // cycle count
    if (!osc) {
        report.note("count_error not measured because no oscillator column was given");
    } else if (!settling.settled) {
        report.note("count_error not measured because the loop does not settle");
    } else {
        try {
            const double from = std::max(settling.time, options.count_begin_ns * 1e-9);
            const auto count = rovic::count_cycles(osc_edges, from, period, options.n, count_periods, end);
            report.figure("count_error", std::to_string(count.error));
            report.figure("count_start_ns", format("%.3f", count.start * 1e9));
        } catch (const std::invalid_argument& why) {
            report.note(std::string("count_error not measured because ") + why.what());
        }
    }

    // correction sign
    // Sample 1% of a period early, so that a code update on the ref edge itself
    // counts in the next cycle.
    const double guard = 0.01 * period;
    std::vector<unsigned> codes;
    if (!bits.empty())
        codes = rovic::sample_codes(time, bits, ref_edges, threshold, guard);
    if (!osc || bits.empty()) {
        report.note("correction_sign not measured because the oscillator or code columns were not given");
    } else if (!initial) {
        report.note("correction_sign not measured because the initial phase error is unknown");
    } else {
        const auto change = rovic::first_code_change(time, bits, ref_edges, codes, threshold, guard);
        if (!change.found) {
            report.note("correction_sign not measured because the code never changes");
        } else {
            try {
                const auto correction = rovic::correction_sign(osc_edges, ref_edges, period, change.time, initial->error_steps);
                report.figure("correction_sign", std::to_string(correction.sign));
            } catch (const std::invalid_argument& why) {
                report.note(std::string("correction_sign not measured because ") + why.what());
            }
        }
    }

    // spur, floor, supply and power over whole reference periods in lock
    double start = settling.time;
    int periods = 0;
    std::string spur_gap;
    if (!settling.settled) {
        spur_gap = "the loop does not settle";
    } else {
        try {
            const double from = std::max(settling.time, options.spur_begin_ns * 1e-9);
            start = osc ? rovic::edge_midpoint(osc_edges, from) : from;
            periods = static_cast<int>(std::floor((end - start) / period + 1e-9));
            periods -= periods % 2;
            if (periods < options.spur_cycles)
                spur_gap = "only " + std::to_string(periods) + " whole reference periods follow " +
                           format("%.3f", from * 1e9) + " ns (" + std::to_string(options.spur_cycles) + " needed)";
        } catch (const std::invalid_argument& why) {
            spur_gap = why.what();
        }
    }

    if (!osc) {
        report.note("ref_spur_dbc not measured because no oscillator column was given");
    } else if (!spur_gap.empty()) {
        report.note("ref_spur_dbc not measured because " + spur_gap);
    } else {
        try {
            const auto tones = rovic::spur_tones(osc_edges, start, period, periods);
            rovic::IdealClock clock;
            clock.first_edge = *std::lower_bound(osc_edges.begin(), osc_edges.end(), start);
            clock.frequency = tones.f_osc;
            clock.vdd = options.vdd;
            clock.tau = 0.5 * options.vdd / rovic::rising_slope(time, *osc, threshold, start, start + periods * period);
            const auto floor = rovic::spur_floor(time, clock, start, period, periods);
            report.figure("ref_spur_dbc", format("%.2f", tones.worst_dbc()));
            report.figure("ref_spur_fref_dbc", format("%.2f", tones.reference_dbc));
            report.figure("ref_spur_half_dbc", format("%.2f", tones.half_dbc));
            report.figure("ref_spur_floor_dbc", format("%.2f", floor.worst_dbc()));
            report.figure("spur_start_ns", format("%.3f", start * 1e9));
            report.figure("spur_periods", std::to_string(periods));
            report.figure("ref_spur_floor_tau_ps", format("%.2f", clock.tau * 1e12));
            report.figure("spur_max_step_ps", format("%.4f", 1e12 * rovic::largest_step(time, start, start + periods * period)));
        } catch (const std::invalid_argument& why) {
            report.note(std::string("ref_spur_dbc not measured because ") + why.what());
        }
    }

    if (!supply_pin) {
        if (used(options.supply_pin))
            report.note("supply_pp_mv not measured because no supply pin column was given");
    } else if (!spur_gap.empty()) {
        report.note("supply_pp_mv not measured because " + spur_gap);
    } else {
        report.figure("supply_pp_mv", format("%.3f", 1e3 * rovic::peak_to_peak(time, *supply_pin, start, start + periods * period)));
    }

    if (!supply) {
        report.note("analog_power_mw not measured because no supply column was given");
    } else if (!spur_gap.empty()) {
        report.note("analog_power_mw not measured because " + spur_gap);
    } else {
        const double power = rovic::mean_power_mw(time, *supply, options.vdd, start, start + periods * period);
        report.figure("analog_power_mw", format("%.4f", power));
    }

    // trace
    if (!options.trace.empty()) {
        std::ofstream trace(options.trace);
        if (!trace)
            throw rovic::BadInput(options.trace + ": cannot write the trace file");
        trace << "time_ns,error_steps,code\n";
        for (std::size_t k = 0; k < samples.size(); ++k) {
            trace << format("%.6f", samples[k].ref_time * 1e9) << ','
                  << (samples[k].pairing == rovic::Pairing::paired ? format("%.4f", samples[k].error_steps) : "nan") << ','
                  << (codes.empty() ? std::string("nan") : std::to_string(codes[k])) << '\n';
        }
        if (!trace)
            throw rovic::BadInput(options.trace + ": cannot write the trace file");
    }

    for (const auto& figure : report.figures)
        std::cout << figure.first << " = " << figure.second << '\n';
    for (const auto& note : report.notes)
        std::cout << "note: " << note << '\n';
    return 0;
}

}

int main(int argc, char** argv)
{
    return rovic::run_tool("loop_measure", usage, argc, argv, [&] { return run(parse_options(argc, argv)); });
}
