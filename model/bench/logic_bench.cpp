#include "analysis.hpp"
#include "fit.hpp"
#include "loop.hpp"
#include "measure.hpp"
#include "sequences.hpp"

#include <cmath>
#include <exception>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

using namespace rovic;

namespace {

constexpr long watchdog = 4000;
constexpr double lock_limit = 1.5e-6;
constexpr int setpoint_steps = 8;

std::string cases_dir;

Fit corner_fit(const std::string& corner)
{
    return read_fit(cases_dir + "/fit_" + corner + ".txt");
}

// tuning curves turned about code 512, which keeps every band's mid-code frequency
Fit with_gain(Fit fit, double factor)
{
    std::size_t middle = 0;
    while (middle < fit.tuning_codes.size() && fit.tuning_codes[middle] != 512)
        ++middle;
    if (middle == fit.tuning_codes.size())
        throw std::runtime_error("the fit has no tuning point at code 512");
    for (auto& band : fit.tuning_bands) {
        const double centre = band[middle];
        for (double& f : band)
            f = centre + factor * (f - centre);
    }
    return fit;
}

class Checks {
public:
    explicit Checks(std::string name) : name_(std::move(name)) {}

    void operator()(bool ok, const std::string& what)
    {
        ++count_;
        if (!ok)
            misses_.push_back(what);
    }

    const std::string& name() const { return name_; }
    int count() const { return count_; }
    const std::vector<std::string>& misses() const { return misses_; }

private:
    std::string name_;
    int count_ = 0;
    std::vector<std::string> misses_;
};

std::string number(double value, int digits = 3)
{
    std::ostringstream text;
    text.precision(digits);
    text << value;
    return text.str();
}

LoopOptions noisy(std::uint64_t seed)
{
    LoopOptions options;
    options.seed = seed;
    return options;
}

// watches lock against error on every rising edge
struct Watch {
    bool lock_with_error = false;
    bool lock_seen = false;

    bool operator()(const Loop& loop)
    {
        const LogicOutputs& out = loop.outputs();
        lock_with_error = lock_with_error || (out.lock && out.error);
        lock_seen = lock_seen || out.lock;
        return false;
    }
};

void expect_lock(Checks& check, Loop& loop, int n, bool need_window)
{
    const Outcome outcome = run_to_lock(loop, n, watchdog);
    check(outcome.locked, "lock within " + std::to_string(watchdog) + " reference cycles (lock " +
                              std::to_string(outcome.locked) + ", error code " + std::to_string(outcome.error_code) +
                              ", band " + std::to_string(outcome.band) + ", code " + number(outcome.code, 4) + ")");
    if (!outcome.locked)
        return;
    check(!outcome.error, "no error flag");
    check(outcome.lock_time <= lock_limit, "lock within 1.5 us of reset release (" + number(outcome.lock_time * 1e6) + " us)");
    if (need_window)
        check(outcome.code >= 256 && outcome.code <= 767, "locked code within 256 to 767 (" + number(outcome.code, 4) + ")");
    check(outcome.gain_multiplier >= 16 && outcome.gain_multiplier <= 255, "GAINMUL within 16 to 255");

    bool held = true;
    loop.run(200, [&](const Loop& l) {
        held = held && l.outputs().lock && !l.outputs().error;
        return false;
    });
    check(held, "lock held for 200 cycles");
}

void expect_error(Checks& check, Loop& loop, int code, long cycles)
{
    Watch watch;
    loop.run(cycles, [&](const Loop& l) { watch(l); return l.outputs().error; });
    check(loop.outputs().error, "error flag within " + std::to_string(cycles) + " cycles");
    check(loop.outputs().error_code == code, "error code " + std::to_string(code) + " (got " +
                                                 std::to_string(loop.outputs().error_code) + ")");
    loop.run(50, [&](const Loop& l) { return watch(l); });
    check(!loop.outputs().lock && !watch.lock_with_error, "lock never high while error is");
    check(loop.outputs().error, "error stays set");
}

// sign of the first code change after a disturbance
int first_code_move(Loop& loop, long cycles)
{
    // Moves of up to 4 codes are taken as the code's own swing in lock (dither and the
    // shaped quantization), which comes before the response to the late gate.
    const int swing = 4;
    const int before = loop.outputs().code;
    int move = 0;
    loop.run(cycles, [&](const Loop& l) {
        if (std::abs(l.outputs().code - before) > swing)
            move = l.outputs().code > before ? 1 : -1;
        return move != 0;
    });
    return move;
}

// worst phase error from edge times over the last cycles, in raw steps from the set point
double worst_error(const Loop& loop, long cycles)
{
    const Fit& fit = loop.fit();
    const double end = loop.time();
    const double begin = end - cycles / fit.fref;
    const auto samples = phase_errors(loop.ref_edges(), loop.div_edges(), 1 / fit.fref, fit.gro_step,
                                      setpoint_steps, begin, end);
    double worst = 0;
    int paired = 0;
    for (const auto& sample : samples)
        if (sample.ref_time >= begin && sample.pairing == Pairing::paired) {
            worst = std::max(worst, std::fabs(sample.error_steps));
            ++paired;
        }
    return paired > cycles / 2 ? worst : 1e9;
}

void cold_start(Checks& check, const std::string& corner, int n)
{
    Loop loop(corner_fit(corner), noisy(static_cast<std::uint64_t>(n)));
    start_cold(loop, n);
    expect_lock(check, loop, n, true);
}

void track(Checks& check)
{
    const Fit fit = corner_fit("tt");
    Loop loop(fit, noisy(3));
    loop.align_first_div((setpoint_steps + 12) * fit.gro_step);
    start_track(loop, 16, 8, 512, 64);
    const Outcome outcome = run_to_lock(loop, 16, 300);
    check(outcome.locked, "lock within 300 cycles of a track start 12 raw steps late");
    check(!outcome.error && outcome.band == 8, "band 8 kept with no error");
    loop.run(100);
    check(worst_error(loop, 64) <= 3, "phase within 3 raw steps of the set point over the last 64 cycles");
}

// The divider aligns its first edge only to within one output cycle, so that edge
// can come just ahead of its reference edge and close the gate left open through
// the restart. Every later gate then runs from ref to the next div.
void track_div_early(Checks& check)
{
    const Fit fit = corner_fit("tt");
    Loop loop(fit, noisy(13));
    loop.align_first_div(-100e-12);
    start_track(loop, 16, 8, 512, 64);
    loop.run(300);
    check(worst_error(loop, 64) <= 3, "phase within 3 raw steps of the set point after 300 cycles, from div 100 ps early");
    check(loop.outputs().lock && !loop.outputs().error, "locked with no error");
}

void outside_every_band(Checks& check)
{
    // every band at twice its frequency: band 15 at code 64 runs above 4 GHz, past 3.0 GHz
    Loop loop(corner_fit("tt"), noisy(4));
    loop.set_frequency_scale(2.0);
    start_cold(loop, 12);
    expect_error(check, loop, 2, watchdog);
}

// scales the bands so that N = 12 is reached in band 15 only at this code
double end_band_scale(const Fit& fit, int code)
{
    Loop probe(fit, LoopOptions{false, 1});
    return 12 * fit.fref / probe.oscillator().code_frequency(15, code);
}

void near_end_code(Checks& check)
{
    const Fit fit = corner_fit("tt");
    Loop loop(fit, noisy(5));
    loop.set_frequency_scale(end_band_scale(fit, 300));
    start_cold(loop, 12);
    expect_lock(check, loop, 12, true);
    check(loop.outputs().band == 15, "band 15 chosen (" + std::to_string(loop.outputs().band) + ")");
}

// N = 16 reached in band 8 at a code next to the DAC's major carry
void near_major_carry(Checks& check, int code)
{
    const Fit fit = corner_fit("tt");
    Loop probe(fit, LoopOptions{false, 1});
    Loop loop(fit, noisy(static_cast<std::uint64_t>(code)));
    loop.set_frequency_scale(16 * fit.fref / probe.oscillator().code_frequency(8, code));
    start_cold(loop, 16);
    expect_lock(check, loop, 16, true);
    const int locked_code = loop.outputs().code;
    check(locked_code < 480 || locked_code >= 544, "locked code at least 32 codes from 512 (band " +
          std::to_string(loop.outputs().band) + ", code " + std::to_string(locked_code) + ")");
}

void drift_to_rail(Checks& check)
{
    const Fit fit = corner_fit("tt");
    Loop loop(fit, noisy(6));
    const double scale = end_band_scale(fit, 300);
    loop.set_frequency_scale(scale);
    start_cold(loop, 12);
    const Outcome outcome = run_to_lock(loop, 12, watchdog);
    check(outcome.locked && outcome.band == 15, "lock in band 15 before the drift");
    if (!outcome.locked)
        return;

    // every band drifts 20% faster over 400 cycles, so band 15 needs a code below 64
    const long start = loop.cycle();
    Watch watch;
    loop.run(1600, [&](Loop& l) {
        watch(l);
        const double drift = std::min(0.2, 0.0005 * static_cast<double>(l.cycle() - start));
        l.set_frequency_scale(scale * (1 + drift));
        return false;
    });
    check(loop.outputs().error && loop.outputs().error_code == 2, "error code 2 after the drift (error " +
          std::to_string(loop.outputs().error) + ", code " + std::to_string(loop.outputs().error_code) + ")");
    check(!loop.outputs().lock && !watch.lock_with_error, "lock low, and never high while error is");
}

void gain_out_of_range(Checks& check)
{
    Loop loop(with_gain(corner_fit("tt"), 0.1), noisy(7));
    start_cold(loop, 16);
    expect_error(check, loop, 3, watchdog);
}

void gain_wrong_sign(Checks& check)
{
    Loop loop(with_gain(corner_fit("tt"), -1.0), noisy(8));
    start_cold(loop, 16);
    expect_error(check, loop, 3, watchdog);
}

void n_unsupported(Checks& check)
{
    Loop loop(corner_fit("tt"), noisy(9));
    start_cold(loop, 13);
    expect_error(check, loop, 1, 16);
}

void stopped_clock(Checks& check)
{
    Loop loop(corner_fit("tt"), noisy(10));
    start_cold(loop, 16);
    const Outcome outcome = run_to_lock(loop, 16, watchdog);
    check(outcome.locked, "lock before the oscillator stops");
    if (!outcome.locked)
        return;

    loop.stop_oscillator();
    long fell = -1;
    loop.run(16, [&](const Loop& l) {
        if (!l.outputs().lock && fell < 0)
            fell = l.cycle();
        return false;
    });
    check(fell >= 0, "lock falls within 16 cycles of the oscillator stopping");
    bool relocked = false;
    loop.run(200, [&](const Loop& l) { relocked = relocked || l.outputs().lock; return false; });
    check(!relocked, "lock stays low while the oscillator is stopped");
}

// cycles the linear loop takes to come within 3 raw steps of the set point, and 50 more
long settle_bound(const Loop& loop, double initial)
{
    const Fit& fit = loop.fit();
    const int band = loop.outputs().band;
    const int code = loop.outputs().code;
    const LinearLoop linear(fit, measure_filter(loop.logic().gain_multiplier()),
                            detector_gain(fit, loop.oscillator().code_gain(band, code), 16), 1.0);
    const auto response = linear.step_response(initial, 2000);
    long last = 0;
    for (std::size_t k = 0; k < response.size(); ++k)
        if (std::fabs(response[k]) > 3)
            last = static_cast<long>(k);
    return last + 50;
}

// a div edge pushed late once, from lock in track mode
void late_gate(Checks& check, double close_before_fall)
{
    const Fit fit = corner_fit("tt");
    Loop loop(fit, noisy(11));
    loop.align_first_div((setpoint_steps + 12) * fit.gro_step);
    start_track(loop, 16, 8, 512, 64);
    loop.run(150);
    check(worst_error(loop, 32) <= 3, "settled before the disturbance");

    // the next gate closes this long before the falling edge (negative: after it)
    const double last_div = loop.div_edges().back();
    double last_ref = 0;
    for (const double ref : loop.ref_edges())
        if (ref <= last_div)
            last_ref = ref;
    const double lateness = last_div - last_ref;
    const double push = 0.5 / fit.fref - close_before_fall - fit.gate_delay_div - lateness;
    const long bound = settle_bound(loop, (lateness + push) / fit.gro_step - setpoint_steps);
    loop.delay_oscillator(push);

    check(first_code_move(loop, 4) > 0, "the first code change after a late gate speeds the oscillator up");
    loop.run(bound);
    check(worst_error(loop, 32) <= 3, "settled again within " + std::to_string(bound) +
                                          " cycles, the linear loop's settling from the same error and 50 cycles");
    check(loop.outputs().lock && !loop.outputs().error, "locked again with no error");
}

void gate_straddles_falling_edge(Checks& check)
{
    late_gate(check, -200e-12);
}

void gate_closes_before_falling_edge(Checks& check)
{
    // en falls 10 ps before the falling edge and strobe 10 ps after it
    late_gate(check, 10e-12);
}

void trim_after_step_down(Checks& check)
{
    // the trim must read the same gain with the fitted falling slew as with a rail that falls fast
    Fit slow = corner_fit("tt");
    Fit fast = slow;
    fast.regulator_fall = 1e12;

    int multiplier[2] = {0, 0};
    const Fit* fits[2] = {&slow, &fast};
    for (int i = 0; i < 2; ++i) {
        Loop loop(*fits[i], noisy(12));
        start_cold(loop, 16);
        const Outcome outcome = run_to_lock(loop, 16, watchdog);
        check(outcome.locked, std::string("lock with the ") + (i ? "fast" : "fitted") + " falling slew");
        multiplier[i] = outcome.gain_multiplier;
    }
    if (multiplier[0] && multiplier[1])
        check(std::abs(multiplier[0] - multiplier[1]) <= 0.1 * multiplier[1],
              "GAINMUL within 10% of the fast-fall trim (" + std::to_string(multiplier[0]) + " against " +
                  std::to_string(multiplier[1]) + ")");
}

}

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: logic_bench CASES_FOLDER\n";
        return 2;
    }
    cases_dir = argv[1];

    std::vector<std::pair<std::string, std::function<void(Checks&)>>> cases;
    for (const char* corner : {"tt", "ss_hot", "ff_cold"})
        for (const int n : {12, 14, 16})
            cases.emplace_back(std::string("cold_") + corner + "_n" + std::to_string(n),
                               [corner, n](Checks& c) { cold_start(c, corner, n); });
    cases.emplace_back("track", track);
    cases.emplace_back("track_div_early", track_div_early);
    cases.emplace_back("outside_every_band", outside_every_band);
    cases.emplace_back("near_end_code", near_end_code);
    for (const int code : {508, 516})
        cases.emplace_back("near_major_carry_" + std::to_string(code),
                           [code](Checks& c) { near_major_carry(c, code); });
    cases.emplace_back("drift_to_rail", drift_to_rail);
    cases.emplace_back("gain_out_of_range", gain_out_of_range);
    cases.emplace_back("gain_wrong_sign", gain_wrong_sign);
    cases.emplace_back("n_unsupported", n_unsupported);
    cases.emplace_back("stopped_clock", stopped_clock);
    cases.emplace_back("gate_straddles_falling_edge", gate_straddles_falling_edge);
    cases.emplace_back("gate_closes_before_falling_edge", gate_closes_before_falling_edge);
    cases.emplace_back("trim_after_step_down", trim_after_step_down);

    int failures = 0;
    int checks = 0;
    std::vector<std::string> missed;
    for (const auto& [name, body] : cases) {
        Checks check(name);
        try {
            body(check);
        } catch (const std::exception& why) {
            check(false, std::string("ran to the end (") + why.what() + ")");
        }
        checks += check.count();
        failures += static_cast<int>(check.misses().size());
        if (check.misses().empty()) {
            std::cout << "PASS " << name << '\n';
        } else {
            missed.push_back(name);
            for (const auto& what : check.misses())
                std::cout << "MISS " << name << ": " << what << '\n';
        }
    }

    std::cout << "note: logic bench closed around the model (Verilated logic, hand-written fits in tests/cases), "
              << cases.size() << " cases, " << checks << " checks\n";
    std::cout << "note: cases missed:";
    for (const auto& name : missed)
        std::cout << ' ' << name;
    std::cout << (missed.empty() ? " none\n" : "\n");
    std::cout << "failures = " << failures << '\n';
    return 0;
}
