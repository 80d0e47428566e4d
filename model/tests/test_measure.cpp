#include "measure.hpp"
#include "checks.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace rovic;
using namespace rovic::test;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ns = 1e-9;
constexpr double ps = 1e-12;
constexpr double fref = 250e6;
constexpr double period = 1 / fref;
constexpr double vdd = 0.7;

// signal builders
double clamp01(double x)
{
    return std::min(1.0, std::max(0.0, x));
}

double pulse_train(const std::vector<double>& edges, double high, double ramp, double t)
{
    const auto next = std::upper_bound(edges.begin(), edges.end(), t + 0.5 * ramp);
    if (next == edges.begin())
        return 0;
    const double u = t - *(next - 1);
    return std::min(clamp01(0.5 + u / ramp), clamp01(0.5 - (u - high) / ramp));
}

double square(double phase, double ramp)
{
    const double p = phase - std::floor(phase + 0.25);
    if (p < 0.25)
        return clamp01(0.5 + p / ramp);
    return clamp01(0.5 - (p - 0.5) / ramp);
}

double level(double t, double at, double from, double to, double ramp)
{
    return from + (to - from) * clamp01(0.5 + (t - at) / ramp);
}

std::vector<double> grid(double stop, double step)
{
    std::vector<double> time;
    const long count = std::lround(stop / step);
    for (long i = 0; i <= count; ++i)
        time.push_back(i * step);
    return time;
}

std::vector<double> regular_edges(double first, double spacing, double stop)
{
    std::vector<double> edges;
    for (long k = 0; first + k * spacing < stop; ++k)
        edges.push_back(first + k * spacing);
    return edges;
}

// edges of a clock that moves from f1 to f2 at t_switch
std::vector<double> stepped_edges(double f1, double f2, double t_switch, double stop)
{
    std::vector<double> edges;
    for (long k = 0;; ++k) {
        const double t = k / f1 < t_switch ? k / f1 : t_switch + (k - f1 * t_switch) / f2;
        if (t >= stop)
            break;
        edges.push_back(t);
    }
    return edges;
}

void write_wave(const std::string& path, const std::vector<std::string>& names,
                const std::vector<std::vector<double>>& columns)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file) {
        check(false, "cannot write " + path);
        return;
    }
    for (const auto& name : names)
        std::fprintf(file, " %-15s", name.c_str());
    std::fprintf(file, "\n");
    for (std::size_t row = 0; row < columns[0].size(); ++row) {
        for (const auto& column : columns)
            std::fprintf(file, " %.9e", column[row]);
        std::fprintf(file, " \n");
    }
    std::fclose(file);
}

std::vector<PhaseSample> error_series(const std::vector<double>& errors)
{
    std::vector<PhaseSample> samples;
    for (std::size_t k = 0; k < errors.size(); ++k) {
        PhaseSample sample;
        sample.ref_time = 1 * ns + k * period;
        sample.div_time = sample.ref_time + (8 + errors[k]) * 25 * ps;
        sample.error_steps = errors[k];
        sample.pairing = Pairing::paired;
        samples.push_back(sample);
    }
    return samples;
}

std::vector<double> decay(double first, double ratio, std::size_t count)
{
    std::vector<double> errors;
    for (std::size_t k = 0; k < count; ++k)
        errors.push_back(first * std::pow(ratio, static_cast<double>(k)));
    return errors;
}

// crossings
void sine_crossings()
{
    const double f = 100e6;
    const double offset = 1.234 * ns;
    const auto time = grid(50 * ns, 10 * ps);
    std::vector<double> value;
    for (const double t : time)
        value.push_back(std::sin(2 * pi * f * (t - offset)));

    const auto rising = crossings(time, value, 0, Slope::rising);
    const auto falling = crossings(time, value, 0, Slope::falling);
    check(rising.size() == 5 && falling.size() == 5, "sine has 5 rising and 5 falling crossings");
    for (std::size_t k = 0; k < rising.size(); ++k)
        near(rising[k], offset + k / f, 0.01 * ps, "sine rising crossing");
    for (std::size_t k = 0; k < falling.size(); ++k)
        near(falling[k], offset + (k + 0.5) / f, 0.01 * ps, "sine falling crossing");

    const auto upper_rising = crossings(time, value, 0.5, Slope::rising);
    const auto upper_falling = crossings(time, value, 0.5, Slope::falling);
    check(!upper_rising.empty() && !upper_falling.empty(), "sine crosses 0.5");
    if (!upper_rising.empty() && !upper_falling.empty()) {
        near(upper_rising[0], offset + 1 / (12 * f), 0.02 * ps, "sine rises through 0.5 at T/12");
        near(upper_falling[0], offset + 5 / (12 * f), 0.02 * ps, "sine falls through 0.5 at 5T/12");
    }
}

void square_crossings()
{
    const std::vector<double> edges = {1.0 * ns, 5.3 * ns, 9.1 * ns, 13.77 * ns};
    const auto time = grid(20 * ns, 5 * ps);
    std::vector<double> value;
    for (const double t : time)
        value.push_back(vdd * pulse_train(edges, 2 * ns, 40 * ps, t));

    const auto rising = crossings(time, value, vdd / 2, Slope::rising);
    const auto falling = crossings(time, value, vdd / 2, Slope::falling);
    check(rising.size() == edges.size(), "square wave rising count");
    check(falling.size() == edges.size(), "square wave falling count");
    for (std::size_t k = 0; k < std::min(rising.size(), edges.size()); ++k)
        near(rising[k], edges[k], 1e-6 * ps, "square wave rising edge");
    for (std::size_t k = 0; k < std::min(falling.size(), edges.size()); ++k)
        near(falling[k], edges[k] + 2 * ns, 1e-6 * ps, "square wave falling edge");

    near(value_at(time, value, 1 * ns + 10 * ps), 0.75 * vdd, 1e-9, "value between samples");
}

// reading
void reads_ngspice_table()
{
    std::istringstream text(" time            v(ref)          i(vdd)         \r\n"
                            " 0.00000000e+00  0.00000000e+00 -1.00000000e-03 \r\n"
                            "\n"
                            " 1.00000000e-12  3.50000000e-01 -2.00000000e-03 \r\n"
                            " 2.00000000e-12  7.00000000e-01 -3.00000000e-03 \r\n");
    const auto wave = parse_waveform(text, "inline");
    check(wave.rows() == 3, "three rows read");
    check(wave.names.size() == 3 && wave.names[1] == "v(ref)", "names read");
    near(wave.column("v(ref)")[1], 0.35, 1e-15, "value read");
    near(wave.column("I(VDD)")[2], -3e-3, 1e-15, "column found without case");
    near(wave.column("vdd#branch")[0], -1e-3, 1e-15, "branch name accepted");
    check(wave.has("v(ref)") && !wave.has("v(div)"), "has");
}

void rejects_bad_tables()
{
    const std::string header = "time v(ref) v(div)\n";
    const auto parse = [](const std::string& body) {
        std::istringstream text(body);
        parse_waveform(text, "inline");
    };

    throws<BadInput>([&] { read_waveform(scratch + "/no_such_file.txt"); }, "missing file");
    throws<BadInput>([&] {
        std::istringstream text(header + "0 0 0\n1e-12 1 1\n");
        parse_waveform(text, "inline").column("v(clk_out)");
    }, "missing column");
    {
        std::istringstream text(header + "0 0 0\n1e-12 -1.7548223382e-308 0\n");
        check(parse_waveform(text, "inline").column("v(ref)")[1] == 0.0, "a denormal reads as zero");
    }
    throws<BadInput>([&] { parse(header + "0 0 0\n1e-12 1e999 0\n"); }, "overflowing number");
    throws<BadInput>([&] { parse(header + "0 0 0\n1e-12 0.7x 0\n"); }, "garbled number");
    throws<BadInput>([&] { parse(header + "0 0 0\n1e-12 abc 0\n"); }, "word for a number");
    throws<BadInput>([&] { parse(header + "0 0 0\n1e-12 nan 0\n"); }, "nan value");
    throws<BadInput>([&] { parse(header + "0 0 0\n1e-12 0\n"); }, "short row");
    throws<BadInput>([&] { parse(header + "0 0 0\n1e-12 0 0 0\n"); }, "long row");
    {
        std::istringstream text(header + "0 0 0\n1e-12 0 0\n1e-12 0.5 0.25\n2e-12 0.7 0\n");
        const auto wave = parse_waveform(text, "inline");
        check(wave.rows() == 3 && wave.column("v(ref)")[1] == 0.5, "a repeated time keeps the later row");
    }
    throws<BadInput>([&] { parse(header + "0 0 0\n2e-12 0 0\n1e-12 0 0\n"); }, "time going back");
    throws<BadInput>([&] { parse(""); }, "empty file");
    throws<BadInput>([&] { parse("\n  \n"); }, "blank file");
    throws<BadInput>([&] { parse(header); }, "header only");
    throws<BadInput>([&] { parse("v(ref) time\n0 0\n"); }, "header without time first");
}

// phase error
void phase_error_signs()
{
    const auto ref = regular_edges(1 * ns, period, 40 * ns);
    const double step = 25 * ps;

    std::vector<double> late;
    std::vector<double> early;
    for (const double t : ref) {
        late.push_back(t + (8 + 12) * step);
        early.push_back(t - 5 * step);
    }
    const auto late_errors = phase_errors(ref, late, period, step, 8, 0, 40 * ns);
    const auto early_errors = phase_errors(ref, early, period, step, 8, 0, 40 * ns);
    check(late_errors.size() == ref.size(), "one sample a ref edge");
    for (const auto& sample : late_errors)
        near(sample.error_steps, 12, 1e-9, "late div gives +12");
    for (const auto& sample : early_errors)
        near(sample.error_steps, -13, 1e-9, "div before ref gives -13");

    const std::vector<double> one_ref = {10 * ns};
    const auto near_early = phase_errors(one_ref, {10 * ns - 30 * step, 10 * ns + 50 * step}, period, step, 8, 0, 40 * ns);
    const auto near_late = phase_errors(one_ref, {10 * ns - 50 * step, 10 * ns + 30 * step}, period, step, 8, 0, 40 * ns);
    near(near_early[0].error_steps, -38, 1e-9, "nearest div edge before ref");
    near(near_late[0].error_steps, 22, 1e-9, "nearest div edge after ref");

    const auto far = phase_errors(one_ref, {10 * ns + 2.5 * ns}, period, step, 8, 0, 40 * ns);
    check(far[0].pairing == Pairing::missing, "div beyond half a period is not paired");
    const auto cut = phase_errors({39 * ns}, {35.5 * ns}, period, step, 8, 0, 40 * ns);
    check(cut[0].pairing == Pairing::truncated, "unpaired edge at the end of the run is truncated");
}

// settling
void settles_from_12_steps()
{
    const auto result = settle(error_series(decay(12, 0.8, 40)), 3, 10);
    check(result.settled, "decay from 12 settles");
    check(result.index == 7, "decay from 12 settles at cycle 7");
    near(result.time, 1 * ns + 7 * period, 1e-15, "settle time");
    check(result.cycles_left == 33, "cycles left after settling");

    const auto early = settle(error_series(decay(-12, 0.8, 40)), 3, 10);
    check(early.settled && early.index == 7, "decay from -12 settles at cycle 7");

    const auto wide = settle(error_series(decay(12, 0.8, 40)), 6, 10);
    check(wide.settled && wide.index == 4, "a 6-step window settles at cycle 4");

    const auto quiet = settle(error_series(std::vector<double>(20, 1.0)), 3, 10);
    check(quiet.settled && quiet.index == 0, "already settled at the first edge");
}

void never_settles()
{
    std::vector<double> ringing;
    for (int k = 0; k < 40; ++k)
        ringing.push_back(k % 2 ? 5 : -5);
    check(!settle(error_series(ringing), 3, 10).settled, "ringing at 5 steps never settles");

    const auto short_run = error_series(decay(12, 0.8, 12));
    const auto too_short = settle(short_run, 3, 10);
    check(!too_short.settled && too_short.cycles_left == 5, "5 cycles left is too few");
    check(settle(short_run, 3, 5).settled, "5 cycles left is enough for 5");

    auto gap = error_series(std::vector<double>(30, 0.0));
    gap[25].pairing = Pairing::missing;
    check(!settle(gap, 3, 10).settled, "a missing div edge late in the run stops settling");
    auto cut = error_series(std::vector<double>(30, 0.0));
    cut[29].pairing = Pairing::truncated;
    const auto ignored = settle(cut, 3, 10);
    check(ignored.settled && ignored.index == 0 && ignored.cycles_left == 29, "truncated last edge is ignored");
}

void settle_takes_last_excursion()
{
    std::vector<double> first(30, 0.0);
    first[5] = 4;
    first[12] = -10;
    std::vector<double> second(30, 0.0);
    second[5] = -10;
    second[12] = 4;
    check(settle(error_series(first), 3, 10).index == 13, "later small excursion after a large one");
    check(settle(error_series(second), 3, 10).index == 13, "later large excursion after a small one");
}

void settles_from_waveforms()
{
    const double step = 25 * ps;
    const auto ref = regular_edges(1 * ns, period, 120 * ns);
    const auto errors = decay(12, 0.75, ref.size());
    std::vector<double> div;
    for (std::size_t k = 0; k < ref.size(); ++k)
        div.push_back(ref[k] + (8 + errors[k]) * step);

    const auto time = grid(120 * ns, 5 * ps);
    std::vector<double> ref_wave;
    std::vector<double> div_wave;
    for (const double t : time) {
        ref_wave.push_back(vdd * pulse_train(ref, 2 * ns, 40 * ps, t));
        div_wave.push_back(vdd * pulse_train(div, 2 * ns, 40 * ps, t));
    }

    const auto samples = phase_errors(crossings(time, ref_wave, vdd / 2, Slope::rising),
                                      crossings(time, div_wave, vdd / 2, Slope::rising),
                                      period, step, 8, 0, 120 * ns);
    near(first_paired(samples)->error_steps, 12, 1e-6, "initial error from waveforms");
    const auto result = settle(samples, 3, 10);
    check(result.settled && result.index == 5, "waveform decay settles at cycle 5");
    near(result.time, 21 * ns, 1e-15, "waveform settle time");
}

// cycle count
void counts_cycles()
{
    const double f = 16 * fref;
    const auto exact = count_cycles(regular_edges(0, 1 / f, 100 * ns), 20 * ns, period, 16, 10, 100 * ns);
    check(exact.count == 160 && exact.error == 0, "N fref gives 160 cycles");
    near(exact.start, 20 * ns + 0.5 / f, 1e-15, "window starts between oscillator edges");

    const auto fast = count_cycles(regular_edges(0, 1 / (f * (1 + 1.0 / 160)), 100 * ns), 20 * ns, period, 16, 10, 100 * ns);
    check(fast.count == 161 && fast.error == 1, "one part in 160 fast gives count_error 1");
    const auto slow = count_cycles(regular_edges(0, 1 / (f * (1 - 1.0 / 160)), 100 * ns), 20 * ns, period, 16, 10, 100 * ns);
    check(slow.count == 159 && slow.error == 1, "one part in 160 slow gives count_error 1");
    const auto n12 = count_cycles(regular_edges(0, 1 / (12 * fref), 100 * ns), 20 * ns, period, 16, 10, 100 * ns);
    check(n12.error == 40, "N 12 against 16 gives count_error 40");

    throws<std::invalid_argument>([&] {
        count_cycles(regular_edges(0, 1 / f, 100 * ns), 70 * ns, period, 16, 10, 100 * ns);
    }, "count window beyond the run");

    const auto time = grid(60 * ns, 5 * ps);
    std::vector<double> osc;
    for (const double t : time)
        osc.push_back(vdd * square(f * t, 0.16));
    const auto edges = crossings(time, osc, vdd / 2, Slope::rising);
    check(count_cycles(edges, 9 * ns, period, 16, 10, 60 * ns).error == 0, "waveform at N fref counts 160");
}

// correction sign
void correction_signs()
{
    const auto ref = regular_edges(0, period, 40 * ns);
    const auto faster = stepped_edges(3.9e9, 4.0e9, 11 * ns, 40 * ns);
    const auto slower = stepped_edges(4.0e9, 3.9e9, 11 * ns, 40 * ns);

    const auto up = correction_sign(faster, ref, period, 10.3 * ns, 12);
    check(up.sign == 1, "late div and a faster oscillator give +1");
    near(up.f_before, 3.9e9, 1e3, "frequency before the change");
    near(up.f_after, 4.0e9, 1e3, "frequency after the change");
    near(up.before_start, 4 * ns, 1e-15, "before window is the cycle ending at the last ref edge");
    near(up.after_start, 16 * ns, 1e-15, "after window is the second cycle after the change");

    check(correction_sign(faster, ref, period, 10.3 * ns, -12).sign == -1, "early div and a faster oscillator give -1");
    check(correction_sign(slower, ref, period, 10.3 * ns, 12).sign == -1, "late div and a slower oscillator give -1");
    check(correction_sign(slower, ref, period, 10.3 * ns, -12).sign == 1, "early div and a slower oscillator give +1");

    const auto flat = regular_edges(0, 1 / 4.0e9, 40 * ns);
    check(correction_sign(flat, ref, period, 10.3 * ns, 12).sign == 0, "no frequency change gives 0");

    // a change that reaches the oscillator only in the second cycle after
    const auto delayed = stepped_edges(3.9e9, 4.0e9, 15 * ns, 40 * ns);
    check(correction_sign(delayed, ref, period, 10.3 * ns, 12).sign == 1, "the second cycle after the change is used");
}

// digital code
void decodes_codes()
{
    const auto time = grid(40 * ns, 5 * ps);
    const auto ref = regular_edges(1 * ns, period, 40 * ns);
    const auto build = [&](double bit3_time, double bit9_time) {
        std::vector<std::vector<double>> columns(10);
        for (const double t : time) {
            for (int bit = 0; bit < 10; ++bit) {
                const bool was = (511 >> bit) & 1;
                const bool now = (512 >> bit) & 1;
                const double at = bit == 3 ? bit3_time : bit == 9 ? bit9_time : 10.5 * ns;
                columns[bit].push_back(level(t, at, was ? vdd : 0, now ? vdd : 0, 30 * ps));
            }
        }
        return columns;
    };

    for (const auto& order : {std::make_pair(10.35 * ns, 10.40 * ns), std::make_pair(10.40 * ns, 10.35 * ns)}) {
        const auto columns = build(order.first, order.second);
        std::vector<const std::vector<double>*> bits;
        for (const auto& column : columns)
            bits.push_back(&column);

        const auto codes = sample_codes(time, bits, ref, vdd / 2, 0.01 * period);
        check(codes.size() == ref.size(), "one code a ref edge");
        check(codes[0] == 511 && codes[1] == 511 && codes[2] == 511 && codes[3] == 512 && codes.back() == 512,
              "codes 511 then 512 after 10.5 ns");

        const auto change = first_code_change(time, bits, ref, codes, vdd / 2, 0.01 * period);
        check(change.found && change.ref_index == 3, "change found at the ref edge after it");
        check(change.before == 511 && change.after == 512, "codes around the change");
        near(change.time, 10.35 * ns, 0.01 * ps, "change time is the earliest bit crossing");
    }

    std::vector<std::vector<double>> glitch(10);
    for (const double t : time) {
        for (int bit = 0; bit < 10; ++bit) {
            const double base = (500 >> bit) & 1 ? vdd : 0;
            if (bit == 0)
                glitch[bit].push_back(level(t, 10.5 * ns, 0, vdd, 30 * ps));
            else if (bit == 1)
                glitch[bit].push_back(std::fabs(t - 10.1 * ns) < 50 * ps ? vdd : base);
            else
                glitch[bit].push_back(base);
        }
    }
    std::vector<const std::vector<double>*> glitch_bits;
    for (const auto& column : glitch)
        glitch_bits.push_back(&column);
    const auto glitch_codes = sample_codes(time, glitch_bits, ref, vdd / 2, 0.01 * period);
    const auto glitch_change = first_code_change(time, glitch_bits, ref, glitch_codes, vdd / 2, 0.01 * period);
    check(glitch_change.before == 500 && glitch_change.after == 501, "codes 500 then 501");
    near(glitch_change.time, 10.5 * ns, 0.01 * ps, "a glitch on an unchanged bit is not the change");

    std::vector<double> steady(time.size(), vdd);
    const std::vector<const std::vector<double>*> one_bit = {&steady};
    const auto codes = sample_codes(time, one_bit, ref, vdd / 2, 0.01 * period);
    check(!first_code_change(time, one_bit, ref, codes, vdd / 2, 0.01 * period).found, "steady code has no change");
}

// reference spur
std::vector<double> modulated_edges(double f, const std::vector<double>& amplitudes, double stop)
{
    std::vector<double> edges;
    for (long k = 0; k / f < stop; ++k) {
        const double ideal = k / f;
        double tie = 0;
        for (std::size_t h = 0; h < amplitudes.size(); ++h)
            tie += amplitudes[h] * std::sin(2 * pi * (h + 1) * fref * ideal + 0.7 * (h + 1));
        edges.push_back(ideal + tie);
    }
    return edges;
}

void spur_from_edges()
{
    const double f = 16 * fref;
    near(spur_dbc(f, 1 * ps), 20 * std::log10(pi * 4e-3), 1e-9, "spur formula for 1 ps at 4 GHz");
    near(spur_dbc(f, 1 * ps), -38.0163, 1e-3, "spur value for 1 ps at 4 GHz");

    const auto fit = reference_spur(modulated_edges(f, {1 * ps}, 60 * ns), 8.06 * ns, period, 10, 4);
    near(fit.dbc(1), -38.0163, 0.01, "1 ps TIE at fref");
    near(fit.f_osc, f, 1e-6 * f, "oscillator frequency from the fit");
    check(fit.edges == 160, "160 edges in 10 periods");

    const auto clean = reference_spur(modulated_edges(f, {0}, 60 * ns), 8.06 * ns, period, 10, 4);
    check(clean.dbc(1) < -150, "unmodulated edges have no spur");

    const auto second = reference_spur(modulated_edges(f, {0.2 * ps, 0.5 * ps, 0.1 * ps}, 60 * ns), 8.06 * ns, period, 10, 4);
    check(second.largest_harmonic() == 2, "second harmonic largest");
    near(second.dbc(2), spur_dbc(f, 0.5 * ps), 0.01, "second harmonic level");
    near(second.dbc(1), spur_dbc(f, 0.2 * ps), 0.01, "fundamental beside harmonics");

    const auto third = reference_spur(modulated_edges(f, {0.2 * ps, 0.1 * ps, 0.5 * ps}, 60 * ns), 8.06 * ns, period, 10, 4);
    check(third.largest_harmonic() == 3, "third harmonic largest");
    near(third.dbc(3), spur_dbc(f, 0.5 * ps), 0.01, "third harmonic level");
}

void spur_from_waveform()
{
    const double f = 16 * fref;
    const double tie = 1 * ps;
    const auto time = grid(56 * ns, 2 * ps);
    std::vector<double> modulated;
    std::vector<double> clean;
    for (const double t : time) {
        modulated.push_back(vdd * square(f * t - f * tie * std::sin(2 * pi * fref * t), 0.16));
        clean.push_back(vdd * square(f * t, 0.16));
    }

    const auto edges = crossings(time, modulated, vdd / 2, Slope::rising);
    const double start = edge_midpoint(edges, 8 * ns);
    const auto fit = reference_spur(edges, start, period, 10, 4);
    near(fit.dbc(1), spur_dbc(f, tie), 0.5, "phase-modulated square wave spur");

    const auto clean_edges = crossings(time, clean, vdd / 2, Slope::rising);
    const auto quiet = reference_spur(clean_edges, edge_midpoint(clean_edges, 8 * ns), period, 10, 4);
    check(quiet.dbc(1) < -80, "unmodulated square wave far below");
}

// power
void supply_power()
{
    const auto time = grid(20 * ns, 7 * ps);
    const std::vector<double> constant(time.size(), -0.02);
    near(mean_power_mw(time, constant, vdd, 3.3 * ns, 15.1 * ns), 14, 1e-9, "20 mA at 0.7 V is 14 mW");

    const std::vector<double> uneven = {0, 1 * ns, 1.5 * ns, 4 * ns, 4.2 * ns, 10 * ns};
    std::vector<double> ramp;
    for (const double t : uneven)
        ramp.push_back(-1e6 * t);
    near(mean_power_mw(uneven, ramp, vdd, 0.5 * ns, 9 * ns), 3.325, 1e-9, "ramp current is time-weighted");

    throws<std::invalid_argument>([&] { mean_power_mw(uneven, ramp, vdd, 5 * ns, 11 * ns); }, "power window past the run");
}


void spur_at_half_reference()
{
    const double f = 16 * fref;
    const auto half = [&](double at_ref, double at_half) {
        std::vector<double> edges;
        for (long k = 0; k / f < 80 * ns; ++k) {
            const double ideal = k / f;
            edges.push_back(ideal + at_ref * std::sin(2 * pi * fref * ideal + 0.3) + at_half * std::cos(pi * fref * ideal));
        }
        return spur_tones(edges, 8.06 * ns, period, 16);
    };

    const auto only_half = half(0, 1 * ps);
    near(only_half.half_dbc, -38.0163, 0.01, "1 ps TIE at fref/2");
    check(only_half.reference_dbc < -90, "no tone at fref when only fref/2 is modulated");
    near(only_half.worst_dbc(), -38.0163, 0.01, "worst tone is the one at fref/2");

    const auto reference_larger = half(0.5 * ps, 0.2 * ps);
    near(reference_larger.worst_dbc(), spur_dbc(f, 0.5 * ps), 0.01, "worst picks fref when it is larger");
    near(reference_larger.half_dbc, spur_dbc(f, 0.2 * ps), 0.01, "fref/2 beside a larger fref tone");
    const auto half_larger = half(0.2 * ps, 0.5 * ps);
    near(half_larger.worst_dbc(), spur_dbc(f, 0.5 * ps), 0.01, "worst picks fref/2 when it is larger");
    near(half_larger.reference_dbc, spur_dbc(f, 0.2 * ps), 0.01, "fref beside a larger fref/2 tone");

    std::vector<double> edges;
    for (long k = 0; k / f < 80 * ns; ++k)
        edges.push_back(k / f);
    throws<std::invalid_argument>([&] { spur_tones(edges, 8.06 * ns, period, 15); }, "odd number of periods");
    throws<std::invalid_argument>([&] { spur_tones(edges, 8.06 * ns, period, 0); }, "no periods");
}

void spur_over_windows()
{
    const double f = 16 * fref;
    const double start = 8.06 * ns;
    const double window = 16 * period;

    // fref/2 tone of one amplitude in the first window and another in the second, fref tone steady
    const auto two_windows = [&](double first, double second) {
        std::vector<double> edges;
        for (long k = 0; k / f < 150 * ns; ++k) {
            const double ideal = k / f;
            const double half = ideal < start + window ? first : second;
            edges.push_back(ideal + 0.1 * ps * std::sin(2 * pi * fref * ideal + 0.3) + half * std::cos(pi * fref * ideal));
        }
        return edges;
    };

    const auto falling = spur_windows(two_windows(1 * ps, 0.5 * ps), start, period, 16, 2);
    const auto rising = spur_windows(two_windows(0.5 * ps, 1 * ps), start, period, 16, 2);
    const double mean = 10 * std::log10(0.5 * (std::pow(10, spur_dbc(f, 1 * ps) / 10) + std::pow(10, spur_dbc(f, 0.5 * ps) / 10)));
    near(falling.half_worst_dbc, -38.0163, 0.01, "worst fref/2 window first");
    near(rising.half_worst_dbc, -38.0163, 0.01, "worst fref/2 window last");
    near(falling.half_mean_dbc, mean, 0.01, "power mean of the fref/2 windows");
    near(rising.half_mean_dbc, mean, 0.01, "power mean in the other order");
    // the 1 ps tone at fref/2 moves the small fref tone by a few hundredths of a dB through the edge times
    near(falling.reference_worst_dbc, spur_dbc(f, 0.1 * ps), 0.1, "steady fref tone, worst");
    near(falling.reference_mean_dbc, spur_dbc(f, 0.1 * ps), 0.1, "steady fref tone, mean");
    near(falling.worst_dbc(), -38.0163, 0.01, "worst of both tones");
    check(falling.windows == 2, "two windows");

    const auto edges = two_windows(1 * ps, 1 * ps);
    throws<std::invalid_argument>([&] { spur_windows(edges, start, period, 16, 0); }, "no windows");
    throws<std::invalid_argument>([&] { spur_windows(edges, start, period, 16, 3); }, "windows past the edges");
    throws<std::invalid_argument>([&] { spur_windows(edges, start, period, 15, 2); }, "odd window length");
    throws<std::invalid_argument>([&] { spur_windows({}, start, period, 16, 1); }, "no edges");
}

void ideal_clock_and_floor()
{
    IdealClock clock;
    clock.first_edge = 10.0123 * ns;
    clock.frequency = 16 * fref * (1 + 3e-6);
    clock.tau = 8 * ps;
    clock.vdd = vdd;
    near(clock.value(clock.first_edge), vdd / 2, 1e-9, "ideal clock crosses vdd/2 on its first edge");
    near(clock.value(clock.first_edge + 3 / clock.frequency), vdd / 2, 1e-9, "and a whole number of periods later");
    near(clock.value(clock.first_edge + 0.5 / clock.frequency), vdd / 2, 1e-6, "falls through vdd/2 half a period later");
    const double h = 1e-15;
    near((clock.value(clock.first_edge + h) - clock.value(clock.first_edge - h)) / (2 * h), vdd / (2 * clock.tau),
         1e-3 * vdd / clock.tau, "slope vdd / 2 tau at the crossing");

    const auto fine = grid(90 * ns, 1.25 * ps);
    std::vector<double> sampled;
    for (const double t : fine)
        sampled.push_back(clock.value(t));
    near(rising_slope(fine, sampled, vdd / 2, 20 * ns, 60 * ns), vdd / (2 * clock.tau), 0.05 * vdd / clock.tau,
         "rising slope from the samples");
    throws<std::invalid_argument>([&] { rising_slope(fine, sampled, vdd / 2, 20 * ns, 20.01 * ns); }, "no edge in the window");

    // a grid that restarts on every reference edge samples each edge of a period at its own phase
    const auto restarting = [](double step) {
        std::vector<double> time;
        for (int k = 0; k * period < 90 * ns; ++k)
            for (int j = 0; j * step < period - 0.5 * step; ++j)
                time.push_back(k * period + j * step);
        return time;
    };
    const double floor_fine = spur_floor(restarting(1.17 * ps), clock, 12 * ns, period, 16).worst_dbc();
    const double floor_coarse = spur_floor(restarting(4.7 * ps), clock, 12 * ns, period, 16).worst_dbc();
    const double floor_uniform = spur_floor(fine, clock, 12 * ns, period, 16).worst_dbc();
    check(floor_coarse > floor_fine + 12, "a 4.7 ps grid gives a floor over 12 dB above a 1.17 ps grid");
    check(floor_fine > floor_uniform, "a uniform grid gives the lowest floor");

    IdealClock flat = clock;
    flat.tau = 0;
    throws<std::invalid_argument>([&] { spur_floor(fine, flat, 12 * ns, period, 16); }, "ideal clock without an edge");
    throws<std::invalid_argument>([&] { spur_floor(fine, clock, 80 * ns, period, 16); }, "floor window past the run");
}

void supply_and_flag()
{
    const auto time = grid(40 * ns, 3 * ps);
    std::vector<double> rail;
    for (const double t : time)
        rail.push_back(0.695 + 0.004 * std::sin(2 * pi * 310e6 * t) + (t > 30 * ns ? 0.02 : 0));
    near(1e3 * peak_to_peak(time, rail, 2 * ns, 25 * ns), 8, 0.02, "8 mV peak-to-peak ripple");
    near(1e3 * peak_to_peak(time, rail, 2 * ns, 39 * ns), 28, 0.02, "a step inside the window counts");
    throws<BadInput>([&] { peak_to_peak(time, rail, 30 * ns, 45 * ns); }, "supply window past the run");

    std::vector<double> stepped = grid(10 * ns, 5 * ps);
    for (long k = 1; k <= 8000; ++k)
        stepped.push_back(10 * ns + k * 1.25 * ps);
    near(1e12 * largest_step(stepped, 10.5 * ns, 19 * ns), 1.25, 1e-6, "largest step inside a fine window");
    near(1e12 * largest_step(stepped, 9.99 * ns, 19 * ns), 5, 1e-6, "a window reaching into the coarse part");
    throws<BadInput>([&] { largest_step(stepped, 15 * ns, 25 * ns); }, "step window past the run");

    std::vector<double> held;
    std::vector<double> dropped;
    std::vector<double> never;
    for (const double t : time) {
        held.push_back(level(t, 17 * ns, 0, vdd, 30 * ps));
        dropped.push_back(level(t, 17 * ns, 0, vdd, 30 * ps) - level(t, 33 * ns, 0, vdd, 30 * ps));
        never.push_back(0);
    }
    const auto rise = flag_rise(time, held, vdd / 2);
    check(rise.held && rise.rises == 1, "flag rises once and holds");
    near(rise.time, 17 * ns, 1 * ps, "flag rise time");
    check(!flag_rise(time, dropped, vdd / 2).held, "a flag that falls again is not held");
    const auto none = flag_rise(time, never, vdd / 2);
    check(!none.held && none.rises == 0, "a flag that never rises");
}

void start_error()
{
    check_start(12, 12, 1);
    check_start(11.2, 12, 1);
    check_start(-12.9, -12, 1);
    throws<BadInput>([] { check_start(2, 12, 1); }, "a start of 2 steps fails against 12");
    throws<BadInput>([] { check_start(13.5, 12, 1); }, "a start of 13.5 steps fails against 12");
    throws<BadInput>([] { check_start(-12, 12, 1); }, "a start of the wrong sign fails");
    throws<BadInput>([] { check_start(std::nan(""), 12, 1); }, "an unmeasured start fails");
}

// command line
std::string loop_file(const std::string& name, double initial_error, double f_before, bool fine_code)
{
    const double step = 25 * ps;
    const double stop = 120 * ns;
    const auto time = grid(stop, 5 * ps);
    const auto ref = regular_edges(1 * ns, period, stop);
    const auto errors = decay(initial_error, 0.75, ref.size());
    std::vector<double> div;
    for (std::size_t k = 0; k < ref.size(); ++k)
        div.push_back(ref[k] + (8 + errors[k]) * step);
    const auto osc = stepped_edges(f_before, 16 * fref, 5.8 * ns, stop + 1 * ns);

    std::vector<std::string> names = {"time", "v(ref)", "v(div)", "v(clk_out)"};
    for (int bit = 0; bit < 10; ++bit)
        names.push_back("v(d" + std::to_string(bit) + ")");
    names.push_back("i(vdd)");
    names.push_back("v(vdd)");
    names.push_back("v(lock)");

    std::vector<std::vector<double>> columns(names.size());
    for (const double t : time) {
        columns[0].push_back(t);
        columns[1].push_back(vdd * pulse_train(ref, 2 * ns, 40 * ps, t));
        columns[2].push_back(vdd * pulse_train(div, 2 * ns, 40 * ps, t));
        columns[3].push_back(vdd * pulse_train(osc, 0.5 / (16 * fref), 40 * ps, t));
        for (int bit = 0; bit < 10; ++bit) {
            const bool was = (500 >> bit) & 1;
            const bool now = ((fine_code ? 501 : 500) >> bit) & 1;
            columns[4 + bit].push_back(level(t, 5.3 * ns, was ? vdd : 0, now ? vdd : 0, 30 * ps));
        }
        columns[14].push_back(-0.01);
        columns[15].push_back(vdd + 0.003 * std::sin(2 * pi * 330e6 * t));
        columns[16].push_back(level(t, 41 * ns, 0, vdd, 30 * ps));
    }

    const std::string path = scratch + "/" + name;
    write_wave(path, names, columns);
    return path;
}

bool clean_stdout(const std::string& out)
{
    std::istringstream lines(out);
    std::string line;
    while (std::getline(lines, line))
        if (line.compare(0, 5, "error") == 0)
            return false;
    return out.find("Error") == std::string::npos;
}

void cli_locks()
{
    const std::string wave = loop_file("lock.txt", 12, 3.99e9, true);
    const std::string trace = scratch + "/lock.csv";
    const auto result = run_cli("--wave " + wave + " --step-ps 25 --setpoint 8 --n 16 --fref-mhz 250 --vdd 0.7 "
                                "--window 3 --min-cycles 10 --ref 'v(ref)' --div 'v(div)' --osc 'v(clk_out)' "
                                "--code-prefix 'v(d' --supply 'i(vdd)' --trace " + trace);
    check(result.status == 0, "cli exits 0 on a good run: " + result.err);
    near(figure(result, "lock_ns"), 21, 1e-3, "cli lock_ns");
    near(figure(result, "settle_ns"), 21, 1e-3, "cli settle_ns");
    near(figure(result, "initial_error_steps"), 12, 1e-3, "cli initial_error_steps");
    near(figure(result, "count_error"), 0, 0, "cli count_error");
    near(figure(result, "correction_sign"), 1, 0, "cli correction_sign");
    check(figure(result, "ref_spur_dbc") < -80, "cli ref_spur_dbc far below for a clean clock");
    near(figure(result, "analog_power_mw"), 7, 1e-4, "cli analog_power_mw");
    check(result.out.find("note:") == std::string::npos, "no notes on a complete run");
    check(clean_stdout(result.out), "stdout free of failure words");

    const std::string csv = read_text(trace);
    check(csv.compare(0, 25, "time_ns,error_steps,code\n") == 0, "trace header");
    check(std::count(csv.begin(), csv.end(), '\n') == 31, "trace has one row a ref edge");
    check(csv.find("\n1.000000,12.0000,500\n") != std::string::npos, "trace first row");
    check(csv.find("\n9.000000,") != std::string::npos && csv.find(",501\n") != std::string::npos, "trace code after change");
}

void cli_begin()
{
    const auto result = run_cli("--wave " + loop_file("begin.txt", 12, 3.99e9, true) + " --step-ps 25 --begin-ns 2");
    check(result.status == 0, "cli exits 0 with --begin-ns");
    near(figure(result, "initial_error_steps"), 9, 1e-3, "the first edge after --begin-ns gives the initial error");
}

void cli_early_div()
{
    const auto result = run_cli("--wave " + loop_file("early.txt", -12, 4.01e9, true) + " --step-ps 25");
    check(result.status == 0, "cli exits 0 with div early");
    near(figure(result, "initial_error_steps"), -12, 1e-3, "cli negative initial error");
    near(figure(result, "correction_sign"), 1, 0, "early div and a slower oscillator give +1");

    const auto wrong = run_cli("--wave " + loop_file("wrong.txt", -12, 3.99e9, true) + " --step-ps 25");
    near(figure(wrong, "correction_sign"), -1, 0, "early div and a faster oscillator give -1");
}

void cli_notes()
{
    const std::string wave = scratch + "/lock.txt";
    const auto result = run_cli("--wave " + wave + " --step-ps 25 --min-cycles 100 --supply none");
    check(result.status == 0, "cli exits 0 when it cannot settle");
    check(result.figures.count("lock_ns") == 0 && result.figures.count("settle_ns") == 0, "no lock figures unsettled");
    check(result.figures.count("count_error") == 0 && result.figures.count("analog_power_mw") == 0, "no settled-part figures");
    check(result.figures.count("initial_error_steps") == 1 && result.figures.count("correction_sign") == 1, "start figures still printed");
    check(result.out.find("note: lock_ns and settle_ns not measured") != std::string::npos, "note for settling");
    check(result.out.find("note: analog_power_mw not measured because no supply column") != std::string::npos, "note for power");
    check(clean_stdout(result.out), "stdout free of failure words with notes");

    const auto fixed = run_cli("--wave " + loop_file("fixed.txt", 12, 3.99e9, false) + " --step-ps 25");
    check(fixed.figures.count("correction_sign") == 0 && fixed.out.find("code never changes") != std::string::npos,
          "note when the code never changes");
}

void cli_start_and_spur_window()
{
    const std::string late = loop_file("late.txt", 12, 3.99e9, true);
    const auto twelve = run_cli("--wave " + late + " --step-ps 25 --start-steps 12");
    check(twelve.status == 0, "a start of 12 steps passes the check: " + twelve.err);

    const auto two = run_cli("--wave " + loop_file("two.txt", 2, 3.99e9, true) + " --step-ps 25 --start-steps 12");
    check(two.status != 0 && two.err.find("start error is 2") != std::string::npos && two.out.empty(),
          "a start of 2 steps fails the check");
    const auto wide = run_cli("--wave " + loop_file("two.txt", 2, 3.99e9, true) + " --step-ps 25 --start-steps 12 --start-tolerance 10.5");
    check(wide.status == 0, "a start of 2 steps within a tolerance of 10.5");

    const auto window = run_cli("--wave " + late + " --step-ps 25 --spur-begin-ns 50 --supply-pin 'v(vdd)'");
    check(window.status == 0, "cli exits 0 with a spur window");
    near(figure(window, "spur_periods"), 16, 0, "16 whole periods from 50 ns to 120 ns, made even");
    near(figure(window, "spur_start_ns"), 50, 0.2, "spur starts between the osc edges around 50 ns");
    check(figure(window, "ref_spur_floor_dbc") < -100, "floor of a 5 ps grid on a clean clock");
    near(figure(window, "spur_max_step_ps"), 5, 1e-3, "largest time step in the spur window");
    check(figure(window, "ref_spur_half_dbc") < -80 && figure(window, "ref_spur_fref_dbc") < -80, "both tones printed");
    near(figure(window, "supply_pp_mv"), 6, 0.05, "supply pin peak-to-peak over the spur window");

    const auto late_window = run_cli("--wave " + late + " --step-ps 25 --spur-begin-ns 60");
    check(late_window.status == 0 && late_window.figures.count("ref_spur_dbc") == 0 &&
          late_window.out.find("only 14 whole reference periods") != std::string::npos,
          "a window of 14 periods gives no spur");
    const auto counted = run_cli("--wave " + late + " --step-ps 25 --count-begin-ns 50");
    near(figure(counted, "count_error"), 0, 0, "count from a later start");
    near(figure(counted, "count_start_ns"), 50, 0.2, "the count starts between the osc edges around 50 ns");
    const auto early_count = run_cli("--wave " + late + " --step-ps 25 --count-begin-ns 3");
    near(figure(early_count, "count_start_ns"), 21, 0.2, "a count start before settling is taken at settling");
    const auto past_end = run_cli("--wave " + late + " --step-ps 25 --count-begin-ns 85");
    check(past_end.status == 0 && past_end.figures.count("count_error") == 0 &&
          past_end.out.find("count_error not measured because the run ends") != std::string::npos,
          "a count that runs past the end gives no count_error");

    const auto short_window = run_cli("--wave " + late + " --step-ps 25 --spur-cycles 15");
    check(short_window.status != 0, "an odd number of spur cycles is refused");
}

void cli_lock_flag()
{
    const std::string late = scratch + "/late.txt";
    const auto flag = run_cli("--wave " + late + " --step-ps 25 --lock-flag 'v(lock)'");
    check(flag.status == 0, "cli exits 0 with a lock flag");
    near(figure(flag, "lock_ns"), 41, 1e-3, "lock_ns from the flag");
    near(figure(flag, "settle_ns"), 21, 1e-3, "settle_ns still from edge times");

    const auto never = run_cli("--wave " + late + " --step-ps 25 --lock-flag 'v(d9)'");
    check(never.status == 0 && never.figures.count("lock_ns") == 0 && never.out.find("never rises") != std::string::npos,
          "no lock_ns when the flag never rises");
    const auto missing = run_cli("--wave " + late + " --step-ps 25 --lock-flag 'v(locked)'");
    check(missing.status != 0, "a missing flag column fails");
}

void cli_rejects_bad_input()
{
    const std::string header = " time v(ref) v(div) v(clk_out) i(vdd)\n";
    const std::string good = " 0 0 0 0 0\n 1e-12 0 0 0 0\n";
    const std::map<std::string, std::string> files = {
        {"garbled.txt", header + good + " 2e-12 0 0.7q 0 0\n"},
        {"short.txt", header + good + " 2e-12 0 0 0\n"},
        {"backwards.txt", header + good + " 0.5e-12 0 0 0 0\n"},
        {"empty.txt", ""},
    };
    const std::string options = " --step-ps 25 --code-prefix none";

    for (const auto& file : files) {
        write_text(scratch + "/" + file.first, file.second);
        const auto result = run_cli("--wave " + scratch + "/" + file.first + options);
        check(result.status != 0 && !result.err.empty() && result.out.empty(), "cli fails on " + file.first);
    }

    const auto missing_file = run_cli("--wave " + scratch + "/absent.txt" + options);
    check(missing_file.status != 0 && !missing_file.err.empty(), "cli fails on a missing file");
    const auto missing_column = run_cli("--wave " + scratch + "/lock.txt --step-ps 25 --osc 'v(osc)'");
    check(missing_column.status != 0 && missing_column.err.find("v(osc)") != std::string::npos, "cli fails on a missing column");
    const auto no_step = run_cli("--wave " + scratch + "/lock.txt");
    check(no_step.status != 0, "cli fails without --step-ps");
    const auto bad_option = run_cli("--wave " + scratch + "/lock.txt --step-ps 25 --speed 3");
    check(bad_option.status != 0, "cli fails on an unknown option");
}

}

int main(int argc, char** argv)
{
    if (!start(argc, argv, "usage: test_measure LOOP_MEASURE SCRATCH_DIR", "cli"))
        return 2;

    run_case("sine_crossings", sine_crossings);
    run_case("square_crossings", square_crossings);
    run_case("reads_ngspice_table", reads_ngspice_table);
    run_case("rejects_bad_tables", rejects_bad_tables);
    run_case("phase_error_signs", phase_error_signs);
    run_case("settles_from_12_steps", settles_from_12_steps);
    run_case("never_settles", never_settles);
    run_case("settle_takes_last_excursion", settle_takes_last_excursion);
    run_case("settles_from_waveforms", settles_from_waveforms);
    run_case("counts_cycles", counts_cycles);
    run_case("correction_signs", correction_signs);
    run_case("decodes_codes", decodes_codes);
    run_case("spur_from_edges", spur_from_edges);
    run_case("spur_from_waveform", spur_from_waveform);
    run_case("supply_power", supply_power);
    run_case("spur_at_half_reference", spur_at_half_reference);
    run_case("spur_over_windows", spur_over_windows);
    run_case("ideal_clock_and_floor", ideal_clock_and_floor);
    run_case("supply_and_flag", supply_and_flag);
    run_case("start_error", start_error);
    run_case("cli_locks", cli_locks);
    run_case("cli_begin", cli_begin);
    run_case("cli_early_div", cli_early_div);
    run_case("cli_notes", cli_notes);
    run_case("cli_start_and_spur_window", cli_start_and_spur_window);
    run_case("cli_lock_flag", cli_lock_flag);
    run_case("cli_rejects_bad_input", cli_rejects_bad_input);

    return finish("test_measure");
}
