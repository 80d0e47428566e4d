#include "measure.hpp"
#include "oscillator.hpp"
#include "checks.hpp"

#include <cmath>
#include <cstdio>
#include <sstream>
#include <string>
#include <vector>

using namespace rovic;
using namespace rovic::test;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ns = 1e-9;
constexpr double ps = 1e-12;

// clock edges with sinusoidal time error
std::vector<double> clock_edges(double frequency, double amplitude, double modulation, double stop)
{
    std::vector<double> edges;
    for (long k = 0; k / frequency < stop; ++k) {
        const double ideal = k / frequency;
        edges.push_back(ideal + amplitude * std::sin(2 * pi * modulation * ideal));
    }
    return edges;
}

std::string clock_table(double frequency, double amplitude, double step, double stop)
{
    std::ostringstream text;
    text << "time v(clk_out) v(vdd_pin)\n";
    for (long i = 0; i * step <= stop; ++i) {
        const double t = i * step;
        const double phase = frequency * (t - amplitude * std::sin(2 * pi * 100e6 * t));
        const double clock = 0.35 + 0.35 * std::tanh(6 * std::sin(2 * pi * phase));
        const double supply = 0.7 + 0.004 * std::sin(2 * pi * 100e6 * t);
        text << t << ' ' << clock << ' ' << supply << '\n';
    }
    return text.str();
}

std::vector<TuningPoint> curve(const std::vector<std::vector<double>>& bands)
{
    std::vector<TuningPoint> points;
    for (std::size_t band = 0; band < bands.size(); ++band)
        for (std::size_t k = 0; k < bands[band].size(); ++k)
            points.push_back({static_cast<int>(band), 64 + 200 * static_cast<int>(k), bands[band][k]});
    return points;
}

void known_frequency()
{
    near(edge_frequency(clock_edges(4e9, 0, 0, 5 * ns), 1 * ns, 5 * ns), 4e9, 1e3, "4 GHz edges");
    near(edge_frequency(clock_edges(3e9, 0, 0, 5 * ns), 1 * ns, 5 * ns), 3e9, 1e3, "3 GHz edges");

    // every other edge missing reads half the frequency
    auto edges = clock_edges(4e9, 0, 0, 5 * ns);
    std::vector<double> alternate;
    for (std::size_t k = 0; k < edges.size(); k += 2)
        alternate.push_back(edges[k]);
    near(edge_frequency(alternate, 1 * ns, 5 * ns), 2e9, 1e3, "alternate edges");

    throws<BadInput>([] { edge_frequency({1 * ns, 1.2 * ns}, 0, 2 * ns); }, "two edges");
    throws<BadInput>([] { edge_frequency({1 * ns, 1.3 * ns, 1.2 * ns, 1.5 * ns}, 0, 2 * ns); }, "edges out of order");
    throws<BadInput>([] { edge_frequency(clock_edges(4e9, 0, 0, 5 * ns), 3 * ns, 2 * ns); }, "reversed window");
}

void known_tie()
{
    // 1 ps of sinusoidal error at 100 MHz on a 4 GHz clock is 2 ps peak-to-peak
    near(tie_peak_to_peak(clock_edges(4e9, 1 * ps, 100e6, 60 * ns), 5 * ns, 55 * ns, 100e6) / ps, 2.0, 0.02, "1 ps tone");
    near(tie_peak_to_peak(clock_edges(3e9, 2 * ps, 100e6, 60 * ns), 5 * ns, 55 * ns, 100e6) / ps, 4.0, 0.04, "2 ps tone");
    near(tie_peak_to_peak(clock_edges(3e9, 2 * ps, 100e6, 60 * ns), 7.3 * ns, 51.1 * ns, 100e6) / ps, 4.0, 0.04,
         "2 ps tone, window of no whole periods");

    // a frequency offset alone is no time-interval error
    near(tie_peak_to_peak(clock_edges(3.5e9, 0, 0, 60 * ns), 5 * ns, 55 * ns) / ps, 0.0, 1e-3, "clean clock");

    // one late edge counts once, whichever way it moves
    auto late = clock_edges(4e9, 0, 0, 20 * ns);
    late[40] += 3 * ps;
    near(tie_peak_to_peak(late, 0, 20 * ns) / ps, 3.0, 0.1, "one edge 3 ps late");
    auto early = clock_edges(4e9, 0, 0, 20 * ns);
    early[40] -= 3 * ps;
    near(tie_peak_to_peak(early, 0, 20 * ns) / ps, 3.0, 0.1, "one edge 3 ps early");

    throws<BadInput>([] { tie_peak_to_peak(clock_edges(4e9, 0, 0, 1 * ns), 0, 1 * ns); }, "four edges");
    throws<BadInput>([] { tie_peak_to_peak({}, 0, 1 * ns); }, "no edges");
    throws<BadInput>([] { tie_peak_to_peak(clock_edges(4e9, 0, 0, 20 * ns), 0, 20 * ns, -1e8); }, "negative tone");
}

void known_duty_and_delay()
{
    const auto rising = clock_edges(4e9, 0, 0, 20 * ns);
    std::vector<double> early, late;
    for (const double edge : rising) {
        early.push_back(edge + 100 * ps);
        late.push_back(edge + 150 * ps);
    }
    near(duty_cycle(rising, early, 1 * ns, 19 * ns), 0.4, 1e-9, "40% duty");
    near(duty_cycle(rising, late, 1 * ns, 19 * ns), 0.6, 1e-9, "60% duty");

    // edges swapped read the complement
    near(duty_cycle(early, rising, 1 * ns, 19 * ns), 0.6, 1e-9, "swapped edges");
    throws<BadInput>([&] { duty_cycle(rising, {}, 1 * ns, 19 * ns); }, "no falling edges");

    // 0.3 ps of sinusoidal delay change on 27 ps
    std::vector<double> output;
    for (const double edge : rising)
        output.push_back(edge + 27 * ps + 0.3 * ps * std::sin(2 * pi * 100e6 * edge));
    const auto spread = delay_spread(rising, output, 1 * ns, 19 * ns);
    near(spread.mean / ps, 27, 0.01, "mean delay");
    near(spread.peak_to_peak / ps, 0.6, 0.005, "delay peak-to-peak");
    const auto reverse = delay_spread(output, rising, 1 * ns, 19 * ns);
    near(reverse.mean / ps, 250 - 27, 0.01, "pairing goes to the next edge");
    throws<BadInput>([&] { delay_spread(rising, {0.1 * ns}, 1 * ns, 19 * ns); }, "nothing to pair with");

    // the last edge of the window may have its partner cut off by the end of the run
    std::vector<double> cut(output.begin(), output.end() - 1);
    near(delay_spread(rising, cut, 1 * ns, rising.back()).mean / ps, 27, 0.01, "last partner cut off");
    std::vector<double> stopped(output.begin(), output.begin() + 40);
    throws<BadInput>([&] { delay_spread(rising, stopped, 1 * ns, 19 * ns); }, "output stops");
}

void known_levels()
{
    std::vector<double> time, value;
    for (int i = 0; i <= 4000; ++i) {
        time.push_back(i * 10 * ps);
        value.push_back(0.7 + 0.01 * std::sin(2 * pi * 100e6 * time.back()));
    }
    near(peak_to_peak(time, value, 0, 40 * ns) * 1e3, 20.0, 0.01, "10 mV sine peak-to-peak");
    near(mean_value(time, value, 0, 40 * ns), 0.7, 1e-6, "sine mean");
    near(mean_value(time, value, 0, 5 * ns), 0.7 + 0.01 * 2 / pi, 1e-5, "half a period");
    near(largest_step(time, 0, 40 * ns) / ps, 10, 1e-6, "time step");
    near(tone_amplitude(time, value, 100e6, 0, 40 * ns) * 1e3, 10.0, 0.01, "10 mV tone");

    // a 0.25 mV tone under 2 mV of ring ripple at 3 GHz, on uneven steps
    std::vector<double> uneven, rail;
    for (double t = 0; t <= 50 * ns; t += (uneven.size() % 3 + 1) * 2 * ps) {
        uneven.push_back(t);
        rail.push_back(0.47 + 0.25e-3 * std::cos(2 * pi * 100e6 * t + 1) + 2e-3 * std::sin(2 * pi * 3e9 * t));
    }
    near(tone_amplitude(uneven, rail, 100e6, 0, 49 * ns) * 1e3, 0.25, 0.01, "0.25 mV tone under ring ripple");
    near(tone_amplitude(uneven, rail, 50e6, 0, 40 * ns) * 1e3, 0.0, 0.01, "no tone at 50 MHz");
    throws<BadInput>([&] { tone_amplitude(time, value, 100e6, 0, 5 * ns); }, "half a period");
    throws<BadInput>([&] { peak_to_peak(time, value, 0, 50 * ns); }, "window past the end");
    throws<BadInput>([&] { mean_value(time, {0.7}, 0, 1 * ns); }, "short column");
}

void overlap_either_order()
{
    // narrowest overlap first, then last
    const auto first = band_overlap(curve({{5.0e9, 6.0e9}, {4.5e9, 5.1e9}, {4.0e9, 4.8e9}}));
    near(first.smallest / 1e6, 100, 1e-6, "narrowest overlap between bands 0 and 1");
    check(first.band == 0, "narrowest pair is band 0");
    const auto last = band_overlap(curve({{5.0e9, 6.0e9}, {4.5e9, 5.5e9}, {4.0e9, 4.6e9}}));
    near(last.smallest / 1e6, 100, 1e-6, "narrowest overlap between bands 1 and 2");
    check(last.band == 1, "narrowest pair is band 1");

    // the order of the points does not matter
    auto reversed = curve({{5.0e9, 6.0e9}, {4.5e9, 5.5e9}, {4.0e9, 4.6e9}});
    std::vector<TuningPoint> backwards(reversed.rbegin(), reversed.rend());
    near(band_overlap(backwards).smallest / 1e6, 100, 1e-6, "points in reverse order");

    // a gap is a negative overlap
    near(band_overlap(curve({{5.0e9, 6.0e9}, {4.0e9, 4.8e9}})).smallest / 1e6, -200, 1e-6, "gap of 200 MHz");
}

void overlap_bad_input()
{
    throws<BadInput>([] { band_overlap(curve({{5.0e9, 6.0e9}})); }, "one band");
    throws<BadInput>([] { band_overlap(curve({{5.0e9, 6.0e9}, {4.5e9}})); }, "band with one code");
    throws<BadInput>([] {
        band_overlap({{0, 64, 5e9}, {0, 960, 6e9}, {2, 64, 4e9}, {2, 960, 5e9}});
    }, "band 1 missing");

    const std::vector<std::pair<std::string, std::string>> files = {
        {"bad header", "band,frequency_hz,code\n0,64,5e9\n"},
        {"garbled frequency", "band,code,frequency_hz\n0,64,5x9\n"},
        {"negative frequency", "band,code,frequency_hz\n0,64,-5e9\n"},
        {"short row", "band,code,frequency_hz\n0,64\n"},
        {"empty", ""},
    };
    for (const auto& [what, text] : files) {
        std::istringstream stream(text);
        throws<BadInput>([&] { parse_curves(stream, what); }, what);
    }
}

void cli_measures()
{
    const std::string curves = scratch + "/dco_curves.csv";
    write_text(curves, "band,code,frequency_hz,rail_v\n0,64,5.0e9,0.36\n0,960,6.0e9,0.58\n"
                       "1,64,4.4e9,0.36\n1,960,5.3e9,0.58\n2,64,3.9e9,0.36\n2,960,4.6e9,0.58\n");
    const auto result = run_cli("--curves " + curves);
    check(result.status == 0, "curves run");
    near(figure(result, "overlap_mhz"), 200, 0.01, "cli overlap");
    near(figure(result, "overlap_band"), 1, 0, "cli overlap band");
    near(figure(result, "f_min_ghz"), 3.9, 1e-4, "cli lowest frequency");
    near(figure(result, "f_max_ghz"), 6.0, 1e-4, "cli highest frequency");
    near(figure(result, "f_min_band"), 2, 0, "cli slowest band");

    const std::string wave = scratch + "/dco_wave.txt";
    write_text(wave, clock_table(4e9, 1 * ps, 1 * ps, 60 * ns));
    const auto measured = run_cli("--wave " + wave + " --begin 5e-9 --end 55e-9 --supply 'v(vdd_pin)' --tie 1 --ripple-hz 1e8");
    check(measured.status == 0, "waveform run");
    near(figure(measured, "frequency_ghz"), 4.0, 1e-3, "cli frequency");
    near(figure(measured, "tie_pp_ps"), 2.0, 0.05, "cli time-interval error");
    near(figure(measured, "supply_pp_mv"), 8.0, 0.01, "cli supply peak-to-peak");
    near(figure(measured, "steps_per_cycle"), 250, 1, "cli steps a cycle");
    near(figure(measured, "duty_cycle"), 0.5, 0.005, "cli duty cycle");
    const auto toned = run_cli("--wave " + wave + " --begin 5e-9 --end 55e-9 --tone 'v(vdd_pin)' --ripple-hz 1e8");
    near(figure(toned, "tone_mv"), 4.0, 0.01, "cli supply tone");

    const auto delayed = run_cli("--wave " + wave + " --begin 5e-9 --end 55e-9 --input 'v(clk_out)' "
                                 "--input-threshold 0.35");
    near(figure(delayed, "delay_ps"), 250, 0.1, "cli delay of a column from itself is one period");
}

void cli_rejects_bad_input()
{
    const std::string wave = scratch + "/dco_wave.txt";
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"no file", "--wave " + scratch + "/missing.txt --begin 1e-9 --end 2e-9"},
        {"no column", "--wave " + wave + " --begin 5e-9 --end 55e-9 --supply 'v(nothing)'"},
        {"no window", "--wave " + wave},
        {"window past the end", "--wave " + wave + " --begin 5e-9 --end 95e-9"},
        {"both inputs", "--wave " + wave + " --curves " + scratch + "/dco_curves.csv --begin 5e-9 --end 55e-9"},
        {"no curves file", "--curves " + scratch + "/missing.csv"},
        {"tone without frequency", "--wave " + wave + " --begin 5e-9 --end 55e-9 --tone 'v(vdd_pin)'"},
        {"input without threshold", "--wave " + wave + " --begin 5e-9 --end 55e-9 --input 'v(clk_out)'"},
        {"unknown option", "--wave " + wave + " --begin 5e-9 --end 55e-9 --color red"},
    };
    for (const auto& [what, arguments] : cases) {
        const auto result = run_cli(arguments);
        check(result.status != 0 && !result.err.empty() && result.out.empty(), "cli fails on " + what);
    }
}

}

int main(int argc, char** argv)
{
    if (!start(argc, argv, "usage: test_oscillator DCO_MEASURE SCRATCH_DIR", "dco"))
        return 2;

    run_case("known_frequency", known_frequency);
    run_case("known_tie", known_tie);
    run_case("known_duty_and_delay", known_duty_and_delay);
    run_case("known_levels", known_levels);
    run_case("overlap_either_order", overlap_either_order);
    run_case("overlap_bad_input", overlap_bad_input);
    run_case("cli_measures", cli_measures);
    run_case("cli_rejects_bad_input", cli_rejects_bad_input);

    return finish("test_oscillator");
}
