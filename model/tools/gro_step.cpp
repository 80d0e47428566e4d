#include "gro.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <iostream>
#include <sstream>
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

double number(const std::string& option, const std::string& text)
{
    errno = 0;
    char* stop = nullptr;
    const double value = std::strtod(text.c_str(), &stop);
    if (text.empty() || *stop != '\0' || errno == ERANGE || !std::isfinite(value))
        throw rovic::BadInput(option + " needs a number, got '" + text + "'");
    return value;
}

std::vector<double> numbers(const std::string& option, const std::string& text, std::size_t count)
{
    std::vector<double> values;
    std::istringstream stream(text);
    std::string field;
    while (std::getline(stream, field, ','))
        values.push_back(number(option, field));
    if (values.size() != count || text.back() == ',')
        throw rovic::BadInput(option + " needs " + std::to_string(count) + " numbers separated by commas, got '" +
                              text + "'");
    return values;
}

Options parse_options(int argc, char** argv)
{
    Options options;
    for (int i = 1; i < argc; i += 2) {
        const std::string option = argv[i];
        if (i + 1 >= argc)
            throw rovic::BadInput(option + " needs a value");
        const std::string value = argv[i + 1];

        if (option == "--wave") options.wave = value;
        else if (option == "--samples") options.samples = numbers(option, value, 3);
        else if (option == "--widths") options.widths = numbers(option, value, 2);
        else if (option == "--vdd") options.vdd = number(option, value);
        else if (option == "--phase-prefix") options.phase_prefix = value;
        else if (option == "--count-prefix") options.count_prefix = value;
        else throw rovic::BadInput("unknown option " + option);
    }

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
    if (argc == 2 && (std::string(argv[1]) == "--help" || std::string(argv[1]) == "-h")) {
        std::cout << usage;
        return 0;
    }

    try {
        return run(parse_options(argc, argv));
    } catch (const rovic::BadInput& why) {
        std::cerr << "gro_step: " << why.what() << '\n';
        if (argc < 2)
            std::cerr << usage;
        return 2;
    } catch (const std::exception& why) {
        std::cerr << "gro_step: " << why.what() << '\n';
        return 1;
    }
}
