#include "cli.hpp"
#include "gro.hpp"

#include <cstdio>
#include <iostream>
#include <string>
#include <vector>

namespace {

const char* const usage =
    "usage: gro_step --wave FILE --samples T0,T1,T2 --widths W1,W2 [--vdd 0.7]\n"
    "                [--phase-prefix v(p] [--count-prefix v(c]\n"
    "Times and widths are in seconds. The words latched after a short gate and after\n"
    "gates of W1 and W2 are read at T0, T1 and T2.\n";

struct Options {
    std::string wave;
    std::vector<double> samples;
    std::vector<double> widths;
    double vdd = 0.7;
    std::string phase_prefix = "v(p";
    std::string count_prefix = "v(c";
};

Options parse_options(int argc, char** argv)
{
    Options options;
    rovic::read_options(argc, argv, [&](const std::string& option, const std::string& value) {
        if (option == "--wave") options.wave = value;
        else if (option == "--samples") options.samples = rovic::numbers(option, value, 3);
        else if (option == "--widths") options.widths = rovic::numbers(option, value, 2);
        else if (option == "--vdd") options.vdd = rovic::number(option, value);
        else if (option == "--phase-prefix") options.phase_prefix = value;
        else if (option == "--count-prefix") options.count_prefix = value;
        else return false;
        return true;
    });

    if (options.wave.empty() || options.samples.empty() || options.widths.empty())
        throw rovic::BadInput("--wave, --samples and --widths are required");
    if (options.vdd <= 0)
        throw rovic::BadInput("--vdd must be positive");
    if (!(options.samples[0] < options.samples[1] && options.samples[1] < options.samples[2]))
        throw rovic::BadInput("--samples must increase");
    if (!(options.widths[0] > 0 && options.widths[1] > options.widths[0]))
        throw rovic::BadInput("--widths must be positive with the second wider");
    return options;
}

int run(const Options& options)
{
    const rovic::Waveform wave = rovic::read_waveform(options.wave);
    const auto phase_names = rovic::bus_names(options.phase_prefix, rovic::gro_stages);
    const auto count_names = rovic::bus_names(options.count_prefix, rovic::gro_count_bits);
    for (const auto& names : {phase_names, count_names})
        for (const auto& name : names)
            if (!wave.has(name))
                throw rovic::BadInput(options.wave + ": no column named '" + name + "'");

    std::vector<int> words;
    for (const double t : options.samples) {
        const unsigned phase = rovic::sample_bits(wave, phase_names, t, options.vdd);
        const unsigned count = rovic::sample_bits(wave, count_names, t, options.vdd);
        words.push_back(rovic::gro_code(phase, count));
    }

    const double step = rovic::raw_step(words[0], words[1], words[2], options.widths[0], options.widths[1]);

    char text[64];
    std::snprintf(text, sizeof text, "%.4f", step * 1e12);
    std::cout << "gro_step_ps = " << text << '\n'
              << "gro_gate1_steps = " << rovic::gro_steps(words[0], words[1]) << '\n'
              << "gro_gate2_steps = " << rovic::gro_steps(words[1], words[2]) << '\n';
    return 0;
}

}

int main(int argc, char** argv)
{
    return rovic::run_tool("gro_step", usage, argc, argv, [&] { return run(parse_options(argc, argv)); });
}
