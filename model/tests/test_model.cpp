#include "analysis.hpp"
#include "blocks.hpp"
#include "checks.hpp"
#include "fit.hpp"
#include "gro.hpp"
#include "loop.hpp"
#include "measure.hpp"
#include "sequences.hpp"
#include "spectrum.hpp"

#include <algorithm>
#include <cmath>
#include <random>
#include <sstream>
#include <string>
#include <vector>

using namespace rovic;
using namespace rovic::test;

namespace {

constexpr double pi = 3.14159265358979323846;

std::string fit_path;

std::string fit_text()
{
    return read_text(fit_path);
}

// the tt fit with one line changed; an empty replacement drops the line
std::string edited(const std::string& key, const std::string& replacement)
{
    std::istringstream in(fit_text());
    std::ostringstream out;
    std::string line;
    while (std::getline(in, line)) {
        if (line.rfind(key + " =", 0) == 0) {
            if (!replacement.empty())
                out << replacement << '\n';
        } else {
            out << line << '\n';
        }
    }
    return out.str();
}

Fit parse_text(const std::string& text)
{
    std::istringstream in(text);
    return parse_fit(in, "case");
}

// fit file
void reads_fit()
{
    const Fit fit = read_fit(fit_path);
    check(fit.corner == "tt", "corner word");
    near(fit.gro_step, 26.7e-12, 1e-16, "raw step");
    near(fit.gate_delay_ref, 45e-12, 1e-16, "ref path delay first");
    near(fit.gate_delay_div, 47e-12, 1e-16, "div path delay second");
    check(fit.divider_counts[0] == 12 && fit.divider_counts[1] == 14 && fit.divider_counts[2] == 16, "divider counts");
    check(fit.tuning_codes.size() == 5 && fit.tuning_bands[15].size() == 5, "tuning points");
    check(fit.vset.size() == 1024, "vset at every code");
    near(fit.tuning_bands[8][2], 4.0e9, 1e3, "band 8 at code 512");
}

void rejects_bad_fits()
{
    throws<BadInput>([] { parse_text(edited("gro_step_s", "")); }, "missing key");
    throws<BadInput>([] { parse_text(fit_text() + "gro_gain = 1\n"); }, "unknown key");
    throws<BadInput>([] { parse_text(edited("gate_delay_s", "gate_delay_s = 45e-12")); }, "one value for two");
    throws<BadInput>([] { parse_text(edited("tuning_band_3", "tuning_band_3 = 1e9 2e9 3e9 4e9")); }, "short band");
    throws<BadInput>([] { parse_text(edited("fref_hz", "fref_hz = 250MHz")); }, "not a number");
    throws<BadInput>([] { parse_text(edited("vdd_v", "vdd_v = 0.7 # supply\nvdd_v = 0.7")); }, "key given twice");
    throws<BadInput>([] { parse_text(edited("divider_counts", "divider_counts = 12 14.5 16")); }, "fractional count");
    throws<BadInput>([] { parse_text(edited("rail_v", "rail_v = 0.5 0.4 0.3 0.2 0.1")); }, "falling rail");
    throws<BadInput>([] { parse_text(edited("corner", "corner tt")); }, "no equals sign");
    throws<BadInput>([] { read_fit(scratch + "/no_such_fit.txt"); }, "missing file");

    write_text(scratch + "/broken_fit.txt", edited("regulator_pole_hz", ""));
    const CliResult result = run_cli("cold --fit " + scratch + "/broken_fit.txt --n 14");
    check(result.status == 2, "the model exits 2 on a missing key");
    check(result.err.find("regulator_pole_hz") != std::string::npos, "the message names the missing key");
    check(result.figures.empty(), "no figure from a broken fit");
}

// measurements
void second_order_response()
{
    // H = wn^2 / (s^2 + 2 zeta wn s + wn^2)
    const double fn = 5e6;
    for (const double zeta : {0.3, 0.5}) {
        std::vector<double> f;
        std::vector<double> m;
        for (double x = 1e4; x < 1e9; x *= 1.002) {
            const double r = x / fn;
            f.push_back(x);
            m.push_back(1 / std::sqrt(std::pow(1 - r * r, 2) + std::pow(2 * zeta * r, 2)));
        }
        const double q = 1 - 2 * zeta * zeta;
        const double bandwidth = fn * std::sqrt(q + std::sqrt(q * q + 1));
        const double peaking = -20 * std::log10(2 * zeta * std::sqrt(1 - zeta * zeta));
        const Response response = closed_loop_response(f, m);
        near(response.bandwidth, bandwidth, 0.002 * bandwidth, "second-order bandwidth");
        near(response.peaking_db, peaking, 0.01, "second-order peaking");
    }
}

void first_order_response()
{
    std::vector<double> f;
    std::vector<double> m;
    for (double x = 1e4; x < 1e9; x *= 1.01) {
        f.push_back(x);
        m.push_back(1 / std::sqrt(1 + std::pow(x / 7e6, 2)));
    }
    const Response response = closed_loop_response(f, m);
    near(response.bandwidth, 7e6, 0.01 * 7e6, "first-order bandwidth");
    near(response.peaking_db, 0, 1e-9, "no peaking");

    throws<BadInput>([&] { closed_loop_response({1e6, 1e6, 2e6}, {1, 0.5, 0.1}); }, "repeated frequency");
    throws<BadInput>([&] { closed_loop_response({1e6, 2e6}, {1, -0.5}); }, "negative magnitude");
    throws<BadInput>([&] { closed_loop_response({1e6, 2e6, 3e6}, {1, 0.9}); }, "too few magnitudes");
    throws<BadInput>([&] { closed_loop_response({1e6, 2e6}, {1, 0.9}); }, "never 3 dB down");
}

// two bumps of 1 and 2 dB, in both orders, before a roll-off at 30 MHz
void peaking_takes_the_larger_bump()
{
    for (const bool larger_first : {true, false}) {
        std::vector<double> f;
        std::vector<double> m;
        const double first = larger_first ? 2.0 : 1.0;
        const double second = larger_first ? 1.0 : 2.0;
        for (double x = 1e5; x < 1e9; x *= 1.005) {
            const double bumps = first * std::exp(-std::pow(std::log(x / 1e6), 2) / 0.02) +
                                 second * std::exp(-std::pow(std::log(x / 5e6), 2) / 0.02);
            const double rolloff = x > 30e6 ? -40 * std::log10(x / 30e6) : 0.0;
            f.push_back(x);
            m.push_back(std::pow(10.0, (bumps + rolloff) / 20));
        }
        const Response response = closed_loop_response(f, m);
        near(response.peaking_db, 2.0, 0.01, larger_first ? "larger bump first" : "larger bump second");
        near(response.peak_frequency, larger_first ? 1e6 : 5e6, 0.01 * (larger_first ? 1e6 : 5e6), "peak frequency");
        const double bandwidth = 30e6 * std::pow(10.0, 3.0 / 40);
        near(response.bandwidth, bandwidth, 0.01 * bandwidth, "bandwidth past both bumps");
    }
}

void jitter_of_flat_noise()
{
    const std::vector<double> f = {1e4, 1e5, 1e6, 1e7, 1e8, 1e9};
    const std::vector<double> level(f.size(), -100.0);
    const double want = std::sqrt(2e-10 * (1e8 - 1e5)) / (2 * pi * 1e9);
    near(integrated_jitter(f, level, 1e9, 1e5, 1e8), want, 1e-3 * want, "flat -100 dBc/Hz at 1 GHz");

    const double part = std::sqrt(2e-10 * (1e7 - 1e6)) / (2 * pi * 1e9);
    near(integrated_jitter(f, level, 1e9, 1e6, 1e7), part, 1e-3 * part, "sub-band");
}

void jitter_of_ring_noise()
{
    // -80 dBc/Hz at 1 MHz falling 20 dB a decade at 3.5 GHz
    std::vector<double> f;
    std::vector<double> level;
    for (double x = 1e5; x <= 1.00001e8; x *= 10) {
        f.push_back(x);
        level.push_back(-80 - 20 * std::log10(x / 1e6));
    }
    const double variance = 2e-8 * 1e12 * (1 / 1e5 - 1 / 1e8);
    const double want = std::sqrt(variance) / (2 * pi * 3.5e9);
    near(integrated_jitter(f, level, 3.5e9, 1e5, 1e8), want, 1e-3 * want, "1/f^2 phase noise");

    throws<BadInput>([&] { integrated_jitter(f, level, 3.5e9, 1e4, 1e8); }, "band below the spectrum");
    auto garbled = level;
    garbled[2] = std::nan("");
    throws<BadInput>([&] { integrated_jitter(f, garbled, 3.5e9, 1e5, 1e8); }, "level not a number");
    throws<BadInput>([&] { integrated_jitter({}, {}, 3.5e9, 1e5, 1e8); }, "empty spectrum");
}

void period_of_edges()
{
    std::vector<double> edges;
    for (int k = 0; k < 101; ++k)
        edges.push_back(1e-9 + 250e-12 * k + (k % 2 ? 3e-12 : -3e-12));
    near(mean_period(edges), 250e-12, 0.01e-12, "250 ps with alternating 3 ps error");

    std::vector<double> reversed(edges.rbegin(), edges.rend());
    throws<BadInput>([&] { mean_period(reversed); }, "falling edge times");
    throws<BadInput>([&] { mean_period({1e-9}); }, "one edge");
}

void spectrum_of_white_noise()
{
    std::mt19937_64 random(7);
    std::normal_distribution<double> normal(0.0, 1.0);
    std::vector<double> samples(1 << 16);
    for (auto& x : samples)
        x = normal(random);
    const Spectrum spectrum = noise_spectrum(samples, 250e6, 1024);
    double mean = 0;
    for (const double d : spectrum.density)
        mean += d;
    mean /= static_cast<double>(spectrum.density.size());
    near(mean, 2 / 250e6, 0.05 * 2 / 250e6, "white noise of unit variance, one-sided");

    throws<BadInput>([&] { noise_spectrum(std::vector<double>(100, 0.0), 250e6, 1024); }, "too few samples");
    samples[5] = std::nan("");
    throws<BadInput>([&] { noise_spectrum(samples, 250e6, 1024); }, "sample not a number");
}

void spectrum_of_tones()
{
    // a tone at 1/8 of the rate and a smaller one at 1/4
    std::vector<double> samples(1 << 14);
    for (std::size_t i = 0; i < samples.size(); ++i)
        samples[i] = 1.0 * std::sin(2 * pi * i / 8.0) + 0.1 * std::sin(2 * pi * i / 4.0 + 0.3);
    const Spectrum spectrum = noise_spectrum(samples, 1.0, 256);

    const auto power_near = [&](double f) {
        double sum = 0;
        for (std::size_t k = 0; k < spectrum.frequency.size(); ++k)
            if (std::fabs(spectrum.frequency[k] - f) < 3.5 * spectrum.resolution)
                sum += spectrum.density[k] * spectrum.resolution;
        return sum;
    };
    near(power_near(0.125), 0.5, 0.01, "power of the unit tone at rate/8");
    near(power_near(0.25 - spectrum.resolution), 0.005, 0.0005, "power of the 0.1 tone at rate/4");
}

// div edges at 250 MHz with a time error of tones and white noise
std::vector<double> edges_with(const std::vector<std::pair<double, double>>& tones, double white, std::size_t count)
{
    std::mt19937_64 random(11);
    std::normal_distribution<double> normal(0.0, white);
    std::vector<double> edges;
    for (std::size_t k = 0; k < count; ++k) {
        const double t = 4e-9 * static_cast<double>(k);
        double error = white > 0 ? normal(random) : 0.0;
        for (const auto& [frequency, amplitude] : tones)
            error += amplitude * std::sin(2 * pi * frequency * t + 0.4);
        edges.push_back(1e-6 + t + error);
    }
    return edges;
}

void jitter_of_edges()
{
    const std::size_t count = 32768;
    near(edge_jitter(edges_with({{10.3e6, 3e-12}}, 0, count), 250e6, 1e5, 1e8, 8192), 3e-12 / std::sqrt(2.0),
         0.02e-12, "3 ps tone at 10.3 MHz");
    near(edge_jitter(edges_with({{10.3e6, 3e-12}, {1.7e6, 2e-12}}, 0, count), 250e6, 1e5, 1e8, 8192),
         std::sqrt(6.5) * 1e-12, 0.03e-12, "3 and 2 ps tones");

    // tones outside the band are left out
    near(edge_jitter(edges_with({{10.3e6, 1e-12}, {20e3, 10e-12}}, 0, count), 250e6, 1e5, 1e8, 8192),
         1e-12 / std::sqrt(2.0), 0.03e-12, "10 ps tone at 20 kHz left out");
    near(edge_jitter(edges_with({{10.3e6, 1e-12}, {115e6, 10e-12}}, 0, count), 250e6, 1e5, 1e8, 8192),
         1e-12 / std::sqrt(2.0), 0.03e-12, "10 ps tone at 115 MHz left out");

    // white time error keeps the band's share of its variance
    const double share = std::sqrt((1e8 - 1e5) / 125e6);
    near(edge_jitter(edges_with({}, 2e-12, count), 250e6, 1e5, 1e8, 8192), 2e-12 * share, 0.05e-12,
         "2 ps white time error over 100 kHz to 100 MHz");
    near(edge_jitter(edges_with({}, 2e-12, count), 250e6, 1e6, 1e7, 8192), 2e-12 * std::sqrt(9e6 / 125e6), 0.03e-12,
         "the same from 1 to 10 MHz");

    std::vector<double> garbled = edges_with({}, 0, count);
    throws<BadInput>([&] { edge_jitter(std::vector<double>(garbled.begin(), garbled.begin() + 4096), 250e6, 1e5, 1e8, 8192); },
                     "fewer edges than a segment");
    throws<BadInput>([&] { edge_jitter(garbled, 250e6, 1e5, 2e8, 8192); }, "band above half the edge rate");
    throws<BadInput>([&] { edge_jitter(garbled, 250e6, 3e4, 1e8, 8192); }, "band within the first bins");
    garbled[100] = std::nan("");
    throws<BadInput>([&] { edge_jitter(garbled, 250e6, 1e5, 1e8, 8192); }, "edge not a number");
    garbled[100] = garbled[99];
    throws<BadInput>([&] { edge_jitter(garbled, 250e6, 1e5, 1e8, 8192); }, "repeated edge");
}

void dac_step_error_of_tables()
{
    Fit fit = read_fit(fit_path);
    const double lsb = (fit.vset[540] - fit.vset[480]) / 60;
    near(dac_step_error(fit, 500, 520), 0, 0.005, "straight ladder");

    fit.vset[510] += 5 * lsb;
    near(dac_step_error(fit, 500, 520), 5, 0.01, "one code 5 LSB high");
    fit.vset[530] += 10 * lsb;
    near(dac_step_error(fit, 500, 520), 5, 0.01, "a code beyond the span left out");

    // unequal errors in both orders
    Fit first = read_fit(fit_path);
    first.vset[505] += 3 * lsb;
    first.vset[515] -= 7 * lsb;
    near(dac_step_error(first, 500, 520), 7, 0.01, "3 LSB high, then 7 LSB low");
    Fit second = read_fit(fit_path);
    second.vset[505] -= 7 * lsb;
    second.vset[515] += 3 * lsb;
    near(dac_step_error(second, 500, 520), 7, 0.01, "7 LSB low, then 3 LSB high");

    throws<BadInput>([&] { dac_step_error(fit, 520, 500); }, "codes in the wrong order");
    throws<BadInput>([&] { dac_step_error(fit, 1000, 1024); }, "code beyond the table");
    Fit falling = read_fit(fit_path);
    std::reverse(falling.vset.begin(), falling.vset.end());
    throws<BadInput>([&] { dac_step_error(falling, 500, 520); }, "falling vset");
}

// blocks
void regulator_rises_and_slews_down()
{
    const Fit fit = read_fit(fit_path);
    Regulator regulator(fit);
    const double low = fit.vset[416];
    const double high = fit.vset[512];
    const double tau = 1 / (2 * pi * fit.regulator_pole);
    const double step = regulator.rail_for(high) - regulator.rail_for(low);

    regulator.settle(low);
    regulator.set_target(0, high);
    near(regulator.value_at(tau) - regulator.rail_for(low), step * (1 - std::exp(-1.0)), 1e-6, "rise after one time constant");

    // 96 codes down: 5 mV/ns until the linear response is slower
    regulator.settle(high);
    regulator.set_target(0, low);
    near(regulator.rail_for(high) - regulator.value_at(2e-9), 10e-3, 1e-6, "fall of 10 mV in 2 ns");
    check(regulator.value_at(20e-9) - regulator.rail_for(low) < 0.1e-3, "settled within 20 ns");
    check(regulator.value_at(3e-9) > regulator.rail_for(low), "still falling after 3 ns");
}

void oscillator_follows_the_fit()
{
    const Fit fit = read_fit(fit_path);
    Dac dac(fit);
    Regulator regulator(fit);
    Oscillator oscillator(fit, dac, regulator, false, 1);
    near(oscillator.code_frequency(8, 512), 4.0e9, 1e5, "band 8 at code 512");
    near(oscillator.code_gain(8, 512), 2.15e6, 0.01 * 2.15e6, "band 8 gain a code");
    check(oscillator.code_frequency(7, 512) > oscillator.code_frequency(8, 512), "lower band code runs faster");
    check(oscillator.code_frequency(8, 600) > oscillator.code_frequency(8, 500), "frequency rises with the code");
    near(detector_gain(fit, 2.15e6, 16), 4e-9 * 2.15e6 / (4e9 * 26.7e-12), 1e-6, "G = T_ref K / (f_out step)");
}

void gro_words_decode()
{
    int wrong = 0;
    for (int code = 0; code < 224; ++code) {
        const GroWord word = gro_word(code);
        if (gro_code(word.phase, word.count) != code)
            ++wrong;
    }
    check(wrong == 0, "every code decodes back to itself");
    check(gro_word(15).count == 2 && gro_word(14).count == 1, "counter steps as p0 rises");

    Gro gro(26.7e-12);
    gro.start(0);
    gro.stop(267e-12);
    gro.start(1e-9);
    gro.stop(1e-9 + 53.4e-12);
    check(gro.code() == 12, "phase held between gates");
}

void gate_orders_edges()
{
    Gate gate(45e-12, 47e-12);
    check(gate.edge(Gate::ref) == 1 && gate.edge(Gate::ref) == 0 && gate.edge(Gate::div) == -1, "ref then div");
    check(gate.ref_first(), "sign high when ref came first");
    check(gate.edge(Gate::div) == 1 && gate.edge(Gate::ref) == -1 && !gate.ref_first(), "div then ref");
    near(gate.delay(Gate::ref), 45e-12, 1e-18, "ref path");
    gate.set_swap(true);
    near(gate.delay(Gate::ref), 47e-12, 1e-18, "swapped ref path");
}

void divider_counts()
{
    CliResult result = run_cli("divider --fit " + fit_path + " --n 14");
    check(result.status == 0, "divider mode runs");
    near(figure(result, "divide_error"), 0, 0, "fitted counts equal to N");

    write_text(scratch + "/fit_count.txt", edited("divider_counts", "divider_counts = 12 15 16"));
    result = run_cli("divider --fit " + scratch + "/fit_count.txt --n 14");
    near(figure(result, "divide_error"), 1, 0, "a count of 15 in the N = 14 mode");
    result = run_cli("divider --fit " + scratch + "/fit_count.txt --n 16");
    near(figure(result, "divide_error"), 0, 0, "the N = 16 mode untouched");
}

// loop
void filter_from_the_logic()
{
    const LoopFilter base = measure_filter(64);
    const LoopFilter doubled = measure_filter(128);
    near(doubled.proportional / base.proportional, 2.0, 0.04, "proportional gain follows GAINMUL");
    near(doubled.integral / base.integral, 2.0, 0.06, "integral gain follows GAINMUL");
    check(base.integral < base.proportional / 8, "integral gain well below the proportional");
    check(base.latency >= 1, "code follows the word on a later edge");
    near(base.proportional_next / base.proportional, 1.0, 0.05, "proportional product held for a second cycle");
}

void start_frequency_is_matched()
{
    const Fit fit = read_fit(fit_path);
    LoopOptions options;
    options.noise = false;
    Loop loop(fit, options);
    const double own = loop.oscillator().code_frequency(8, 512);
    near(match_start(loop, 8, 512, own * 1.002), -1e6 * 0.002 / 1.002, 1e-6, "own error against the matched frequency");

    const std::string csv = scratch + "/matched_step.csv";
    char hz[32];
    std::snprintf(hz, sizeof hz, "%.6f", own * 1.002);
    const CliResult result = run_cli("step --fit " + fit_path + " --n 16 --band 8 --code 512 --gainmul 64 --cycles 8 "
                                     "--start-hz " + hz + " --csv " + csv);
    check(result.status == 0, "step with a matched start runs");
    near(figure(result, "preset_error_ppm"), -1e6 * 0.002 / 1.002, 0.1, "printed own error");
    const std::string rows = read_text(csv);
    const auto first = rows.find("\n0,");
    check(first != std::string::npos, "first cycle of the matched step");
    if (first != std::string::npos)
        near(std::stod(rows.substr(rows.find(',', rows.find(',', first + 1) + 1) + 1)), 12, 0.05,
             "the scaled ring still starts 12 raw steps late");
}

void step_matches_linear_loop()
{
    const Fit fit = read_fit(fit_path);
    LoopOptions options;
    options.noise = false;
    Loop loop(fit, options);
    loop.align_first_div((8 + 12) * fit.gro_step);
    start_track(loop, 16, 8, 512, 64);
    const double start = loop.time();
    loop.run(60);
    const auto samples = phase_errors(loop.ref_edges(), loop.div_edges(), 1 / fit.fref, fit.gro_step, 8, start, loop.time());
    std::vector<double> event;
    for (const auto& sample : samples)
        if (sample.pairing == Pairing::paired)
            event.push_back(sample.error_steps);
    check(event.size() >= 50, "paired edges in the step run");
    if (event.size() < 50)
        return;
    near(event[0], 12, 0.05, "first div edge 12 raw steps beyond the set point");

    const Oscillator& oscillator = loop.oscillator();
    const LinearLoop linear(fit, measure_filter(64), detector_gain(fit, oscillator.code_gain(8, 512), 16), 1.0);
    const auto predicted = linear.step_response(12, 50);

    // the first word only primes the decoder, so the event run may lag by a cycle
    double best = 1e9;
    for (std::size_t lag = 0; lag <= 2; ++lag) {
        double worst = 0;
        for (std::size_t k = 0; k + lag < 45; ++k)
            worst = std::max(worst, std::fabs(event[k + lag] - predicted[k]));
        best = std::min(best, worst);
    }
    check(best < 0.5, "event-driven step within 0.5 raw step of the linear loop (" + std::to_string(best) + ")");
    check(event[20] < 6, "the step decays");
}

void noise_lines_at_high_offset()
{
    const Fit fit = read_fit(fit_path);
    const LinearLoop linear(fit, measure_filter(64), detector_gain(fit, 2.15e6, 14), 1.0);
    const NoiseBudget budget = noise_budget(fit, linear, 14, 2.15e6, 8.8e9);

    // far above the bandwidth the ring line is the free-running ring
    std::size_t at = 0;
    while (budget.frequency[at] < 40e6)
        ++at;
    const double f = budget.frequency[at];
    const double free_running = -95 - 20 * std::log10(f / 1e6) + 10 * std::log10(1 + fit.ring_flicker_corner / f);
    near(budget.ssb_dbc[0][at], free_running, 1.0, "ring line at 40 MHz against the fit");

    // the DAC line is the dithered modulator's 1/6 LSB^2, shaped, held and through the regulator pole
    const double x = pi * f / fit.fref;
    const double shaped = 4 * std::pow(std::sin(x), 2);
    const double dac = 2.15e6 * 2.15e6 * (1.0 / 6) * (2 / fit.fref) * shaped * std::pow(std::sin(x) / x, 2) /
                       (1 + std::pow(f / fit.regulator_pole, 2)) / (f * f) * std::norm(linear.error(f));
    near(budget.ssb_dbc[2][at], 10 * std::log10(dac / 2), 0.05, "DAC line at 40 MHz");

    // well inside the bandwidth the reference line is its floor raised by N
    const double floor = -150 + 20 * std::log10(14.0);
    near(budget.ssb_dbc[4][0], floor, 0.5, "reference line at 100 kHz");
    check(budget.total_jitter > budget.jitter[1] && budget.total_jitter < 1.01 * std::sqrt(
        [&] { double s = 0; for (double j : budget.jitter) s += j * j; return s; }()), "total is the root sum of squares");
}

void cli_figures_and_notes()
{
    CliResult result = run_cli("loop --fit " + fit_path + " --n 16 --band 8 --code 512 --gainmul 64 --csv " + scratch + "/pn.csv");
    check(result.status == 0, "loop from presets runs");
    check(figure(result, "bandwidth_mhz") > 1, "bandwidth printed");
    check(figure(result, "jitter_ps") > 0, "jitter printed");
    near(figure(result, "jitter_simulated_ps") / figure(result, "jitter_ps"), 1.0, 0.25,
         "jitter of the event-driven run within 25% of the linear estimate");
    check(result.out.find("note: figures come from the model") != std::string::npos, "model named as the source");
    check(result.out.find("estimate from simulated sensitivities and device noise") != std::string::npos, "jitter said to be an estimate");
    check(figure(result, "code_high") >= figure(result, "code_low"), "code span of the simulated window");
    near(figure(result, "dac_step_error_lsb"), 0, 0.01, "straight ladder of the hand-written fit");
    check(read_text(scratch + "/pn.csv").find("frequency_hz,ring,rail,dac,tdc,ref,total") != std::string::npos, "noise table header");

    result = run_cli("spur --fit " + fit_path + " --n 16 --windows 4");
    check(result.status == 0, "spur after the cold start runs");
    near(figure(result, "spur_windows"), 4, 0, "four spur windows");
    check(figure(result, "spur_dbc") == std::max(figure(result, "spur_fref_dbc"), figure(result, "spur_half_dbc")),
          "spur is the larger tone");
    check(figure(result, "spur_half_dbc") < -20 && figure(result, "spur_half_dbc") > -120, "fref/2 tone in range");
    near(figure(result, "f_osc_ghz"), 4.0, 1e-4, "spur windows at 4.0 GHz");
    check(result.out.find("noiseless like a transistor transient") != std::string::npos, "spur run said to be noiseless");
    result = run_cli("spur --fit " + fit_path + " --n 16 --windows 0");
    check(result.status == 2, "no spur windows refused");

    result = run_cli("loop --fit " + fit_path + " --n 13");
    check(result.status == 2, "N = 13 refused");
    result = run_cli("step --fit " + fit_path + " --n 16 --band 8 --code 512");
    check(result.status == 2, "step without all presets refused");
    result = run_cli("cold --fit " + fit_path + " --n 16 --start-hz 4e9");
    check(result.status == 2, "a start frequency outside the step mode refused");
    result = run_cli("cold --n 16");
    check(result.status == 2, "no fit refused");
    result = run_cli("sweep --fit " + fit_path + " --n 16");
    check(result.status == 2, "unknown mode refused");
}

}

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::cerr << "usage: test_model ROVIC_MODEL SCRATCH FIT\n";
        return 2;
    }
    if (!start(3, argv, "", "model"))
        return 2;
    fit_path = argv[3];

    run_case("reads_fit", reads_fit);
    run_case("start_frequency_is_matched", start_frequency_is_matched);
    run_case("rejects_bad_fits", rejects_bad_fits);
    run_case("second_order_response", second_order_response);
    run_case("first_order_response", first_order_response);
    run_case("peaking_takes_the_larger_bump", peaking_takes_the_larger_bump);
    run_case("jitter_of_flat_noise", jitter_of_flat_noise);
    run_case("jitter_of_ring_noise", jitter_of_ring_noise);
    run_case("period_of_edges", period_of_edges);
    run_case("spectrum_of_white_noise", spectrum_of_white_noise);
    run_case("spectrum_of_tones", spectrum_of_tones);
    run_case("jitter_of_edges", jitter_of_edges);
    run_case("dac_step_error_of_tables", dac_step_error_of_tables);
    run_case("regulator_rises_and_slews_down", regulator_rises_and_slews_down);
    run_case("oscillator_follows_the_fit", oscillator_follows_the_fit);
    run_case("gro_words_decode", gro_words_decode);
    run_case("gate_orders_edges", gate_orders_edges);
    run_case("divider_counts", divider_counts);
    run_case("filter_from_the_logic", filter_from_the_logic);
    run_case("step_matches_linear_loop", step_matches_linear_loop);
    run_case("noise_lines_at_high_offset", noise_lines_at_high_offset);
    run_case("cli_figures_and_notes", cli_figures_and_notes);
    return finish("test_model");
}
