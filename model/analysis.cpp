#include "analysis.hpp"
#include "logic.hpp"
#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <vector>

namespace rovic {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr int setpoint = 8;

std::complex<double> unit(double f, double fref)
{
    return std::polar(1.0, 2 * pi * f / fref);
}

double mean(const std::vector<int>& codes, std::size_t from, std::size_t to)
{
    double sum = 0;
    for (std::size_t i = from; i < to; ++i)
        sum += codes.at(i);
    return sum / static_cast<double>(to - from);
}

}

std::complex<double> LoopFilter::at(std::complex<double> z) const
{
    return proportional + proportional_next / z + integral / (1.0 - 1.0 / z);
}

LoopFilter measure_filter(int gain_multiplier)
{
    Logic logic;
    const auto clock = [&]() {
        logic.fall();
        logic.rise();
    };

    logic.set_reset(true);
    clock();
    clock();
    logic.set_reset(false);
    clock();
    clock();

    const int preset = 512;
    const std::vector<std::pair<int, int>> writes = {
        {1, 14}, {2, 8}, {3, preset & 255}, {4, preset >> 8}, {8, gain_multiplier}, {0, 0x9}};
    for (const auto& [address, data] : writes) {
        logic.set_write(true, address, data);
        clock();
        logic.set_write(false, 0, 0);
    }

    // gate k is presented on the falling edge of cycle k; the code is read after each rising edge
    const int error = 48;
    const int warmup = 64;
    const int spacing = 256;
    const std::vector<int> impulses = {error, -error, error, -error};
    const int cycles = warmup + spacing * static_cast<int>(impulses.size());
    std::vector<int> codes;
    int code = 0;
    for (int k = 0; k < cycles; ++k) {
        int e = 0;
        if (k >= warmup && (k - warmup) % spacing == 0)
            e = impulses[static_cast<std::size_t>((k - warmup) / spacing)];
        // a negative lateness is a div-first gate of that width
        const int lateness = setpoint + e;
        code = (code + std::abs(lateness)) % 224;
        const GroWord word = gro_word(code);
        logic.set_word(word.phase, word.count, lateness >= 0, false);
        clock();
        codes.push_back(logic.outputs().code);
    }

    LoopFilter filter;
    double proportional = 0;
    double proportional_next = 0;
    double integral = 0;
    int latency = -1;
    for (std::size_t i = 0; i < impulses.size(); ++i) {
        const std::size_t at = static_cast<std::size_t>(warmup) + i * static_cast<std::size_t>(spacing);
        const double before = mean(codes, at - 48, at);
        // the code after edge k follows the word of gate k - 1, so codes[at] already may react
        std::size_t jump = at;
        while (jump < at + 8 && std::fabs(codes[jump] - before) < 0.25 * error)
            ++jump;
        if (jump == at + 8)
            throw std::runtime_error("the logic's code did not follow a phase error of " +
                                     std::to_string(impulses[i]) + " raw steps");
        const int delay = static_cast<int>(jump - at) + 1;
        if (latency >= 0 && delay != latency)
            throw std::runtime_error("the logic's code latency changed between probes");
        latency = delay;
        const double after = mean(codes, jump + 16, at + static_cast<std::size_t>(spacing));
        const double step = after - before;
        integral += step / impulses[i];
        proportional += (codes[jump] - before - step) / impulses[i];
        proportional_next += (codes[jump + 1] - before - step) / impulses[i];
    }
    filter.proportional = proportional / static_cast<double>(impulses.size());
    filter.proportional_next = proportional_next / static_cast<double>(impulses.size());
    filter.integral = integral / static_cast<double>(impulses.size());
    filter.latency = latency;
    if (!(filter.proportional > 0) || !(filter.integral > 0))
        throw std::runtime_error("the logic's filter gains read as zero or negative (proportional " + std::to_string(filter.proportional) + ", integral " + std::to_string(filter.integral) + ", multiplier " + std::to_string(gain_multiplier) + ")");
    return filter;
}

LinearLoop::LinearLoop(const Fit& fit, const LoopFilter& filter, double detector_gain, double gain_scale)
    : filter_(filter), gain_(detector_gain * gain_scale), fref_(fit.fref)
{
    const double x = 2 * pi * fit.regulator_pole / fit.fref;
    a_ = std::exp(-x);
    b_ = (1 - a_) / x;
}

// frequency a cycle, averaged over each cycle, after a code held from the cycle's start
std::complex<double> LinearLoop::regulator(std::complex<double> z) const
{
    const std::complex<double> zi = 1.0 / z;
    return (1 - b_) + b_ * (1 - a_) * zi / (1.0 - a_ * zi);
}

std::complex<double> LinearLoop::open_loop(double f) const
{
    const auto z = unit(f, fref_);
    const auto delay = std::pow(z, -(filter_.latency + 1));
    return gain_ * filter_.at(z) * regulator(z) * delay / (1.0 - 1.0 / z);
}

std::complex<double> LinearLoop::closed_loop(double f) const
{
    const auto l = open_loop(f);
    return l / (1.0 + l);
}

std::complex<double> LinearLoop::error(double f) const
{
    return 1.0 / (1.0 + open_loop(f));
}

Response LinearLoop::response() const
{
    std::vector<double> frequency;
    std::vector<double> magnitude;
    for (double f = 1e4; f < 0.49 * fref_; f *= 1.01) {
        frequency.push_back(f);
        magnitude.push_back(std::abs(closed_loop(f)));
    }
    return closed_loop_response(frequency, magnitude);
}

std::vector<double> LinearLoop::step_response(double initial, int cycles) const
{
    // the same loop as open_loop(), as difference equations
    std::vector<double> phase = {initial};
    std::vector<double> codes(static_cast<std::size_t>(filter_.latency), 0.0);
    double integrator = 0;
    double settling = 0;
    double held = 0;
    double previous = 0;
    for (int k = 0; k < cycles; ++k) {
        const double code = codes[codes.size() - static_cast<std::size_t>(filter_.latency)];
        settling = a_ * settling + b_ * (1 - a_) * held;
        held = code;
        phase.push_back(phase.back() - gain_ * ((1 - b_) * code + settling));

        const double error = phase[phase.size() - 2];
        integrator += filter_.integral * error;
        codes.push_back(integrator + filter_.proportional * error + filter_.proportional_next * previous);
        previous = error;
    }
    phase.pop_back();
    return phase;
}

double dac_step_error(const Fit& fit, int low, int high)
{
    const int top = static_cast<int>(fit.vset.size()) - 1;
    if (low < 0 || high > top || !(low < high))
        throw BadInput("DAC step error: the codes must lie in the table, the first below the last");
    const int first = std::max(0, low - 16);
    const int last = std::min(top, high + 16);
    const double mean = (fit.vset[static_cast<std::size_t>(last)] - fit.vset[static_cast<std::size_t>(first)]) / (last - first);
    if (!(mean > 0))
        throw BadInput("DAC step error: vset does not rise over the codes");

    double worst = 0;
    for (int code = low; code < high; ++code) {
        const double step = fit.vset[static_cast<std::size_t>(code + 1)] - fit.vset[static_cast<std::size_t>(code)];
        worst = std::max(worst, std::fabs(step / mean - 1));
    }
    return worst;
}

double detector_gain(const Fit& fit, double code_gain, int n)
{
    const double f_out = n * fit.fref;
    return code_gain / (fit.fref * f_out * fit.gro_step);
}

NoiseBudget noise_budget(const Fit& fit, const LinearLoop& loop, int n, double code_gain, double rail_gain)
{
    const NoiseLevels levels = noise_levels(fit);
    const double f0 = n * fit.fref;
    const double fref = fit.fref;

    NoiseBudget budget;
    budget.sources = {"ring", "rail", "dac", "tdc", "ref"};
    budget.ssb_dbc.assign(budget.sources.size(), {});
    const int points = 350;
    for (int i = 0; i <= points; ++i) {
        const double f = 1e5 * std::pow(1e3, static_cast<double>(i) / points);
        const auto z = unit(f, fref);
        const double shaping = std::norm(1.0 - 1.0 / z);
        const double high = std::norm(loop.error(f));
        const double low = std::norm(loop.closed_loop(f));
        const double hold = std::pow(std::sin(pi * f / fref) / (pi * f / fref), 2);
        const double pole = 1 / (1 + std::pow(f / fit.regulator_pole, 2));

        // one-sided phase spectra at the output, rad^2/Hz
        const double ring = levels.ring_white * f0 * f0 * (1 + fit.ring_flicker_corner / f) / (f * f) * high;
        const double rail = rail_gain * rail_gain * levels.rail_white * (1 + fit.rail_flicker_corner / f) / (f * f) * high;
        // The modulator's whole LSB of dither doubles the error power of a plain quantizer
        // to 1/6 LSB^2, all of it shaped.
        const double code = (1.0 / 6) * (2 / fref) * shaping;
        const double dac = code_gain * code_gain * code * hold * pole / (f * f) * high;
        const double time = fit.gro_step * fit.gro_step / 12 * (2 / fref) * shaping;
        const double tdc = std::pow(2 * pi * f0, 2) * time * low;
        const double ref = double(n) * n * 2 * std::pow(10.0, fit.ref_floor_dbc / 10) * low;

        budget.frequency.push_back(f);
        const double parts[] = {ring, rail, dac, tdc, ref};
        double sum = 0;
        for (std::size_t s = 0; s < budget.sources.size(); ++s) {
            budget.ssb_dbc[s].push_back(10 * std::log10(parts[s] / 2));
            sum += parts[s];
        }
        budget.total_dbc.push_back(10 * std::log10(sum / 2));
    }
    for (const auto& line : budget.ssb_dbc)
        budget.jitter.push_back(integrated_jitter(budget.frequency, line, f0, 1e5, 1e8));
    budget.total_jitter = integrated_jitter(budget.frequency, budget.total_dbc, f0, 1e5, 1e8);
    return budget;
}

}
