#include "cli.hpp"
#include "gro.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <optional>
#include <string>
#include <vector>

namespace {

const char* const usage =
    "usage: tdc_ramp --wave FILE [--vdd 0.7] [--ref v(ref)] [--div v(div)] [--strobe v(strobe)]\n"
    "                [--phase-prefix v(p] [--count-prefix v(c] [--guard-ps 100] [--misread-steps 2]\n"
    "                [--max-width-ps 3500] [--ring v(xtdc.ring0)] [--settle-ps 200] [--trace FILE]\n"
    "Gates are paired from the rising edges of ref and div at the gate's pins. Gate 0 primes the\n"
    "GRO, gates 1 and 2 are the two long gates that give the raw step, and every later gate is\n"
    "one gate of the ramp. The raw step is taken from the edges of one ring node over whole periods\n"
    "inside the two long gates, and their codes must agree with it.\n";

struct Options {
    std::string wave;
    double vdd = 0.7;
    std::string ref = "v(ref)";
    std::string div = "v(div)";
    std::string strobe = "v(strobe)";
    std::string phase_prefix = "v(p";
    std::string count_prefix = "v(c";
    double guard = 100e-12;
    double misread_steps = 2;
    double max_width = 3.5e-9;
    std::string ring = "v(xtdc.ring0)";
    double settle = 200e-12;
    std::string trace;
};

Options parse_options(int argc, char** argv)
{
    Options options;
    rovic::read_options(argc, argv, [&](const std::string& option, const std::string& value) {
        if (option == "--wave") options.wave = value;
        else if (option == "--vdd") options.vdd = rovic::number(option, value);
        else if (option == "--ref") options.ref = value;
        else if (option == "--div") options.div = value;
        else if (option == "--strobe") options.strobe = value;
        else if (option == "--phase-prefix") options.phase_prefix = value;
        else if (option == "--count-prefix") options.count_prefix = value;
        else if (option == "--guard-ps") options.guard = rovic::number(option, value) * 1e-12;
        else if (option == "--misread-steps") options.misread_steps = rovic::number(option, value);
        else if (option == "--max-width-ps") options.max_width = rovic::number(option, value) * 1e-12;
        else if (option == "--ring") options.ring = value;
        else if (option == "--settle-ps") options.settle = rovic::number(option, value) * 1e-12;
        else if (option == "--trace") options.trace = value;
        else return false;
        return true;
    });

    if (options.wave.empty())
        throw rovic::BadInput("--wave is required");
    if (options.vdd <= 0 || options.guard <= 0 || options.misread_steps <= 0 || options.max_width <= 0 ||
        options.settle <= 0)
        throw rovic::BadInput("--vdd, --guard-ps, --misread-steps, --max-width-ps and --settle-ps must be positive");
    return options;
}

std::string fixed(double value, int digits)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

int run(const Options& options)
{
    const rovic::Waveform wave = rovic::read_waveform(options.wave);
    const auto phase_names = rovic::bus_names(options.phase_prefix, rovic::gro_stages);
    const auto count_names = rovic::bus_names(options.count_prefix, rovic::gro_count_bits);
    std::vector<std::string> needed = {options.ref, options.div, options.strobe, options.ring};
    needed.insert(needed.end(), phase_names.begin(), phase_names.end());
    needed.insert(needed.end(), count_names.begin(), count_names.end());
    for (const auto& name : needed)
        if (!wave.has(name))
            throw rovic::BadInput(options.wave + ": no column named '" + name + "'");

    const auto& time = wave.time();
    const double threshold = 0.5 * options.vdd;
    const auto ref_edges = rovic::crossings(time, wave.column(options.ref), threshold, rovic::Slope::rising);
    const auto div_edges = rovic::crossings(time, wave.column(options.div), threshold, rovic::Slope::rising);
    const auto gates = rovic::pair_gates(ref_edges, div_edges, options.max_width, options.guard, time.back());
    if (gates.size() < 4)
        throw rovic::BadInput(options.wave + ": " + std::to_string(gates.size()) +
                              " gates, fewer than a primer, two long gates and one ramp gate");

    // every word, read while strobe holds it
    std::vector<std::optional<int>> words;
    for (std::size_t k = 0; k < gates.size(); ++k) {
        const double t = gates[k].sample_time;
        if (rovic::value_at(time, wave.column(options.strobe), t) < 0.9 * options.vdd)
            throw std::invalid_argument("strobe is not high when the word of gate " + std::to_string(k) + " is read");
        try {
            const unsigned phase = rovic::sample_bits(wave, phase_names, t, options.vdd);
            const unsigned count = rovic::sample_bits(wave, count_names, t, options.vdd);
            words.push_back(rovic::gro_code(phase, count));
        } catch (const std::invalid_argument&) {
            if (k < 3)
                throw;
            words.push_back(std::nullopt);
        }
    }

    // the codes of the long gates resolve the step to two codes in about 80, which over a ramp of some
    // 600 steps is worth several steps of running sum, so the step comes from the ring's own edges;
    // the codes must still agree within their quantization and a misread middle word (counted twice)
    auto ring_edges = rovic::crossings(time, wave.column(options.ring), threshold, rovic::Slope::rising);
    const auto falling = rovic::crossings(time, wave.column(options.ring), threshold, rovic::Slope::falling);
    ring_edges.insert(ring_edges.end(), falling.begin(), falling.end());
    std::sort(ring_edges.begin(), ring_edges.end());
    std::vector<std::pair<double, double>> windows;
    for (std::size_t k = 1; k <= 2; ++k) {
        const double open = std::min(gates[k].ref_time, gates[k].div_time);
        windows.emplace_back(open + options.settle, gates[k].close_time - 0.25 * options.settle);
    }
    const double step = rovic::ring_step(rovic::ring_spans(ring_edges, windows));
    const double count_step = rovic::raw_step(*words[0], *words[1], *words[2], gates[1].width, gates[2].width);
    const int count_steps = rovic::gro_steps(*words[1], *words[2]) - rovic::gro_steps(*words[0], *words[1]);
    const double expected = (gates[2].width - gates[1].width) / step;
    if (std::fabs(count_steps - expected) > 5)
        throw std::invalid_argument("the long gates differ by " + std::to_string(count_steps) + " codes, against " +
                                    fixed(expected, 2) + " raw steps of the ring's own period");

    std::vector<std::optional<int>> ramp_words(words.begin() + 2, words.end());
    std::vector<double> widths;
    for (std::size_t k = 3; k < gates.size(); ++k)
        widths.push_back(gates[k].width);
    const auto ramp = rovic::ramp_error(ramp_words, widths, step, options.misread_steps);

    if (!options.trace.empty()) {
        std::ofstream trace(options.trace);
        trace << "gate,ref_ns,div_ns,width_ps,word,running_error_steps\n";
        for (std::size_t k = 3; k < gates.size(); ++k) {
            const auto& word = words[k];
            trace << k - 2 << ',' << fixed(gates[k].ref_time * 1e9, 6) << ',' << fixed(gates[k].div_time * 1e9, 6) << ','
                  << fixed(gates[k].width * 1e12, 4) << ',' << (word ? std::to_string(*word) : "") << ','
                  << fixed(ramp.running[k - 3], 4) << '\n';
        }
        if (!trace)
            throw rovic::BadInput(options.trace + ": cannot write the trace");
    }

    std::cout << "raw_step_ps = " << fixed(step * 1e12, 4) << '\n'
              << "count_step_ps = " << fixed(count_step * 1e12, 4) << '\n'
              << "sum_error_steps = " << fixed(ramp.sum_error, 4) << '\n'
              << "misread_words = " << ramp.misread << '\n'
              << "gate_error_steps = " << fixed(ramp.mean_error, 5) << '\n'
              << "ramp_gates = " << widths.size() << '\n';
    return 0;
}

}

int main(int argc, char** argv)
{
    return rovic::run_tool("tdc_ramp", usage, argc, argv, [&] { return run(parse_options(argc, argv)); });
}
