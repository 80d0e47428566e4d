#include "cli.hpp"
#include "measure.hpp"
#include "oscillator.hpp"

#include <cmath>
#include <cstdio>
#include <iostream>
#include <limits>
#include <string>

namespace {

const char* const usage =
    "usage: dco_measure --curves FILE\n"
    "       dco_measure --wave FILE --begin T --end T [--osc v(clk_out)] [--threshold 0.35]\n"
    "                   [--rail none] [--supply none] [--tie 0] [--ripple-hz 0]\n"
    "                   [--input none] [--input-threshold V] [--tone none]\n"
    "Times are in seconds. The curves file has the columns band,code,frequency_hz. With --tie 1\n"
    "the peak-to-peak time-interval error of the rising edges in the window is printed too,\n"
    "with a tone at the ripple frequency fitted beside the ideal clock. With --input, the delay\n"
    "from each rising edge of that column to the next rising edge of --osc is printed. With --tone,\n"
    "the amplitude of that column at the ripple frequency is printed.\n";

struct Options {
    std::string curves;
    std::string wave;
    std::string osc = "v(clk_out)";
    std::string rail = "none";
    std::string supply = "none";
    double threshold = 0.35;
    double begin = std::numeric_limits<double>::quiet_NaN();
    double end = std::numeric_limits<double>::quiet_NaN();
    int tie = 0;
    double ripple_hz = 0;
    std::string input = "none";
    std::string tone = "none";
    double input_threshold = std::numeric_limits<double>::quiet_NaN();
};

Options parse_options(int argc, char** argv)
{
    Options options;
    rovic::read_options(argc, argv, [&](const std::string& option, const std::string& value) {
        if (option == "--curves") options.curves = value;
        else if (option == "--wave") options.wave = value;
        else if (option == "--osc") options.osc = value;
        else if (option == "--rail") options.rail = value;
        else if (option == "--supply") options.supply = value;
        else if (option == "--threshold") options.threshold = rovic::number(option, value);
        else if (option == "--begin") options.begin = rovic::number(option, value);
        else if (option == "--end") options.end = rovic::number(option, value);
        else if (option == "--tie") options.tie = rovic::whole(option, value);
        else if (option == "--ripple-hz") options.ripple_hz = rovic::number(option, value);
        else if (option == "--input") options.input = value;
        else if (option == "--tone") options.tone = value;
        else if (option == "--input-threshold") options.input_threshold = rovic::number(option, value);
        else return false;
        return true;
    });

    if (options.curves.empty() == options.wave.empty())
        throw rovic::BadInput("give exactly one of --curves and --wave");
    if (!options.wave.empty() && !(options.end > options.begin && options.begin >= 0))
        throw rovic::BadInput("--begin and --end are required with --wave, and --end must be later");
    if (options.input != "none" && !std::isfinite(options.input_threshold))
        throw rovic::BadInput("--input needs --input-threshold");
    if (options.tone != "none" && !(options.ripple_hz > 0))
        throw rovic::BadInput("--tone needs --ripple-hz");
    if (options.tie != 0 && options.tie != 1)
        throw rovic::BadInput("--tie is 0 or 1");
    return options;
}

void print(const char* name, double value, const char* format)
{
    char text[64];
    std::snprintf(text, sizeof text, format, value);
    std::cout << name << " = " << text << '\n';
}

int curves(const Options& options)
{
    const auto points = rovic::read_curves(options.curves);
    const auto overlap = rovic::band_overlap(points);
    const rovic::TuningPoint* slowest = &points.front();
    const rovic::TuningPoint* fastest = &points.front();
    for (const auto& point : points) {
        if (point.frequency < slowest->frequency)
            slowest = &point;
        if (point.frequency > fastest->frequency)
            fastest = &point;
    }
    print("overlap_mhz", overlap.smallest * 1e-6, "%.2f");
    print("overlap_band", overlap.band, "%.0f");
    print("f_min_ghz", slowest->frequency * 1e-9, "%.4f");
    print("f_min_band", slowest->band, "%.0f");
    print("f_min_code", slowest->code, "%.0f");
    print("f_max_ghz", fastest->frequency * 1e-9, "%.4f");
    print("f_max_band", fastest->band, "%.0f");
    print("f_max_code", fastest->code, "%.0f");
    return 0;
}

const std::vector<double>& column(const rovic::Waveform& wave, const std::string& name)
{
    if (!wave.has(name))
        throw rovic::BadInput(wave.source + ": no column named '" + name + "'");
    return wave.column(name);
}

int waveform(const Options& options)
{
    const rovic::Waveform wave = rovic::read_waveform(options.wave);
    if (wave.rows() < 2 || options.end > wave.time().back() || options.begin < wave.time().front())
        throw rovic::BadInput(options.wave + ": the window lies outside the waveform");
    const auto& time = wave.time();
    const auto& osc = column(wave, options.osc);
    const auto* rail = options.rail == "none" ? nullptr : &column(wave, options.rail);
    const auto* supply = options.supply == "none" ? nullptr : &column(wave, options.supply);
    const auto* input = options.input == "none" ? nullptr : &column(wave, options.input);
    const auto* tone = options.tone == "none" ? nullptr : &column(wave, options.tone);
    const auto edges = rovic::crossings(time, osc, options.threshold, rovic::Slope::rising);
    const auto falls = rovic::crossings(time, osc, options.threshold, rovic::Slope::falling);

    // every figure is formed before the first is printed, so a failure prints none
    const double frequency = rovic::edge_frequency(edges, options.begin, options.end);
    const double steps = 1 / (frequency * rovic::largest_step(time, options.begin, options.end));
    const double rail_v = rail ? rovic::mean_value(time, *rail, options.begin, options.end) : 0;
    const double supply_pp = supply ? rovic::peak_to_peak(time, *supply, options.begin, options.end) : 0;
    const double tie = options.tie ? rovic::tie_peak_to_peak(edges, options.begin, options.end, options.ripple_hz) : 0;
    const double duty = rovic::duty_cycle(edges, falls, options.begin, options.end);
    const double tone_v = tone ? rovic::tone_amplitude(time, *tone, options.ripple_hz, options.begin, options.end) : 0;
    rovic::DelaySpread delay;
    if (input) {
        const auto starts = rovic::crossings(time, *input, options.input_threshold, rovic::Slope::rising);
        delay = rovic::delay_spread(starts, edges, options.begin, options.end);
    }

    print("frequency_ghz", frequency * 1e-9, "%.5f");
    print("steps_per_cycle", steps, "%.1f");
    print("duty_cycle", duty, "%.4f");
    if (rail)
        print("rail_v", rail_v, "%.5f");
    if (supply)
        print("supply_pp_mv", 1e3 * supply_pp, "%.2f");
    if (options.tie)
        print("tie_pp_ps", 1e12 * tie, "%.3f");
    if (tone)
        print("tone_mv", 1e3 * tone_v, "%.4f");
    if (input) {
        print("delay_ps", 1e12 * delay.mean, "%.3f");
        print("delay_pp_ps", 1e12 * delay.peak_to_peak, "%.3f");
    }
    return 0;
}

}

int main(int argc, char** argv)
{
    return rovic::run_tool("dco_measure", usage, argc, argv, [&] {
        const Options options = parse_options(argc, argv);
        return options.curves.empty() ? waveform(options) : curves(options);
    });
}
