#include "gro.hpp"
#include "checks.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

using namespace rovic;
using namespace rovic::test;

namespace {

constexpr double ns = 1e-9;
constexpr double ps = 1e-12;
constexpr double vdd = 0.7;
constexpr double step = 25 * ps;
constexpr double edge = 20 * ps;

// piecewise-linear signals
struct Signal {
    std::vector<std::pair<double, double>> points{{0.0, 0.0}};

    void move(double t, double level)
    {
        points.emplace_back(t, points.back().second);
        points.emplace_back(t + edge, level);
    }

    double at(double t) const
    {
        if (t <= points.front().first)
            return points.front().second;
        for (std::size_t k = 1; k < points.size(); ++k)
            if (t <= points[k].first) {
                const auto& [t0, v0] = points[k - 1];
                const auto& [t1, v1] = points[k];
                return t1 == t0 ? v1 : v0 + (v1 - v0) * (t - t0) / (t1 - t0);
            }
        return points.back().second;
    }
};

unsigned phase_for(int state)
{
    unsigned phase = 0x2a;
    for (int k = 1; k <= state; ++k)
        phase ^= 1u << ((k - 1) % 7);
    return phase;
}

// the bits the flops latch for a ring that has run for phase steps (state and count as on the circuit)
unsigned word_bits(double phase)
{
    const int code = static_cast<int>(std::floor(phase)) % gro_range;
    const int state = code % 14;
    const int count = (code / 14 + (state == 0 ? 0 : 1)) % 16;
    return phase_for(state) | static_cast<unsigned>(count) << 7;
}

struct Case {
    int ramp_gates = 32;
    double offset = 0;
    int bad_count_gate = -100;
    int mid_rail_gate = -100;
    bool drop_div = false;
    double strobe_late = 0;
    double ring_scale = 1;
};

// ideal GRO behind gates: a primer, 1 and 3 ns gates, then a ramp from 150 ps in 3.1 ps steps
std::string tdc_file(const std::string& name, const Case& c)
{
    std::vector<std::pair<double, double>> gates = {{1 * ns, 0.2 * ns}, {5 * ns, 1 * ns}, {9 * ns, 3 * ns}};
    for (int k = 0; k < c.ramp_gates; ++k)
        gates.emplace_back((13 + 4 * k) * ns, 150 * ps + k * 3.1 * ps);

    Signal ref, div, strobe, ring;
    std::vector<Signal> bits(11);
    double ring_phase = 0.5;
    strobe.points = {{0.0, vdd}};
    double phase = 0.5;
    for (std::size_t g = 0; g < gates.size(); ++g) {
        const auto [open, width] = gates[g];
        ref.move(open, vdd);
        ref.move(open + 2 * ns, 0);
        if (!(c.drop_div && g == 5)) {
            div.move(open + width, vdd);
            div.move(open + width + 0.6 * ns, 0);
        }
        strobe.move(open, 0);
        strobe.move(open + width + 150 * ps + c.strobe_late, vdd);

        // ring0 turns every 7 steps while the gate is open
        const double ring_step = c.ring_scale * step;
        const double ring_end = ring_phase + width / ring_step;
        for (double turn = std::floor((ring_phase - 3.5) / 7) * 7 + 10.5; turn <= ring_end; turn += 7)
            if (turn > ring_phase)
                ring.move(open + (turn - ring_phase) * ring_step, ring.points.back().second > 0 ? 0 : vdd);
        ring_phase = ring_end;

        phase += (width + (g >= 3 ? c.offset * step : 0)) / step;
        unsigned word = word_bits(phase);
        if (static_cast<int>(g) - 3 == c.bad_count_gate)
            word = (word & 0x7f) | ((((word >> 7) + 1) & 0xf) << 7);
        for (int bit = 0; bit < 11; ++bit) {
            double level = (word >> bit & 1u) ? vdd : 0;
            if (static_cast<int>(g) - 3 == c.mid_rail_gate && bit == 2)
                level = 0.5 * vdd;
            if (bits[bit].points.back().second != level)
                bits[bit].move(open + width + 100 * ps, level);
        }
    }

    const double end = gates.back().first + 3 * ns;
    std::set<double> grid = {end};
    for (const Signal* signal : {&ref, &div, &strobe, &ring})
        for (const auto& point : signal->points)
            grid.insert(point.first);
    for (const auto& signal : bits)
        for (const auto& point : signal.points)
            grid.insert(point.first);

    const std::string path = scratch + "/" + name;
    std::ofstream file(path);
    file << " time v(ref) v(div) v(strobe) v(xtdc.ring0)";
    for (const auto& column : bus_names("v(p", 7))
        file << ' ' << column;
    for (const auto& column : bus_names("v(c", 4))
        file << ' ' << column;
    file << '\n';
    char text[32];
    for (const double t : grid) {
        if (t > end)
            break;
        std::snprintf(text, sizeof text, " %.12e", t);
        file << text;
        for (const Signal* signal : {&ref, &div, &strobe, &ring}) {
            std::snprintf(text, sizeof text, " %.9e", signal->at(t));
            file << text;
        }
        for (const auto& signal : bits) {
            std::snprintf(text, sizeof text, " %.9e", signal.at(t));
            file << text;
        }
        file << '\n';
    }
    return path;
}

// gate pairing
void pairs_gates()
{
    const auto gates = pair_gates({1 * ns, 5 * ns}, {1.2 * ns, 4.7 * ns}, 3.5 * ns, 100 * ps, 9 * ns);
    check(gates.size() == 2, "two gates");
    near(gates[0].width / ps, 200, 1e-9, "ref-first width");
    near(gates[1].width / ps, 300, 1e-9, "div-first width");
    near(gates[0].sample_time / ns, 4.6, 1e-9, "first word read before the div edge that opens gate 1");
    near(gates[1].sample_time / ns, 8.9, 1e-9, "last word read a guard before the end");
    throws<std::invalid_argument>([] { pair_gates({1 * ns, 5 * ns}, {1.2 * ns}, 3.5 * ns, 100 * ps, 9 * ns); }, "missing div edge");
    throws<std::invalid_argument>([] { pair_gates({1 * ns}, {5 * ns}, 3.5 * ns, 100 * ps, 9 * ns); }, "gate too wide");
    throws<std::invalid_argument>([] { pair_gates({1 * ns, 1.3 * ns}, {1.4 * ns, 1.5 * ns}, 3.5 * ns, 100 * ps, 9 * ns); },
                                  "overlapping gates");
    throws<std::invalid_argument>([] { pair_gates({}, {}, 3.5 * ns, 100 * ps, 9 * ns); }, "no gate");
}

// raw step from ring edges
void ring_steps()
{
    // a node turns every 7 steps, with rise and fall delays that differ by 4 ps
    std::vector<double> edges;
    for (int k = 0; k < 20; ++k)
        edges.push_back(1 * ns + k * 7 * step + (k % 2 ? 4 * ps : 0));
    const auto whole = ring_span(edges, 1 * ns, 1 * ns + 19 * 7 * step + 10 * ps);
    check(whole.half_periods == 18, "an even number of half periods");
    near(ring_step({whole}) / ps, 25, 1e-9, "step from whole periods, rise and fall delays cancel");
    near(ring_step({whole, ring_span(edges, 1 * ns, 1.6 * ns)}) / ps, 25, 1e-9, "two spans pool");

    std::vector<double> slow;
    for (int k = 0; k < 20; ++k)
        slow.push_back(1 * ns + k * 14 * step);
    near(ring_step({ring_span(slow, 0, 10 * ns)}) / ps, 50, 1e-9, "a ring half as fast gives twice the step");

    throws<std::invalid_argument>([&] { ring_span(edges, 1.1 * ns, 1.2 * ns); }, "too few edges");
    throws<std::invalid_argument>([&] { ring_span({2 * ns, 1 * ns, 3 * ns}, 0, 4 * ns); }, "edges out of order");
    throws<std::invalid_argument>([] { ring_step({}); }, "no span");

    const auto pooled = ring_spans(edges, {{1.1 * ns, 1.2 * ns}, {1 * ns, 1 * ns + 19 * 7 * step + 10 * ps}});
    check(pooled.size() == 1 && pooled[0].half_periods == 18, "a window with too few edges is left out");
    check(ring_spans(edges, {{1 * ns, 1.6 * ns}, {1 * ns, 1 * ns + 19 * 7 * step + 10 * ps}}).size() == 2,
          "both windows with whole periods are kept");
    throws<std::invalid_argument>([&] { ring_spans(edges, {{1.1 * ns, 1.2 * ns}, {5 * ns, 6 * ns}}); },
                                  "no window with three edges");
}

// running sum
void running_sum()
{
    // 10.4 steps a gate: codes 10, 11, 10, 11, 10 keep the sum within one step
    const std::vector<std::optional<int>> words = {0, 10, 21, 31, 42, 52};
    const std::vector<double> widths(5, 10.4 * step);
    const auto ideal = ramp_error(words, widths, step, 2);
    check(ideal.misread == 0, "no misread in the ideal ramp");
    check(ideal.sum_error < 1, "ideal ramp within one step");
    near(ideal.running.back(), -0.0, 1e-9, "sum closes after five gates");

    // the same words against a step half as large read double
    const auto half = ramp_error(words, widths, step / 2, 100);
    near(half.mean_error, -10.4, 1e-9, "half step gives a per-gate error of the whole width");

    const std::vector<std::optional<int>> jumped = {0, 10, 35, 45, 56, 66};
    const auto jump = ramp_error(jumped, widths, step, 2);
    check(jump.misread == 1, "a 14-step jump is one misread");
    near(jump.sum_error, 14.8, 0.6, "the jump stays in the running sum");

    const std::vector<std::optional<int>> dropped = {0, 10, std::nullopt, 31, 42, 52};
    const auto drop = ramp_error(dropped, widths, step, 2);
    check(drop.misread == 1, "an unreadable word is a misread");
    check(drop.sum_error < 1, "the next difference spans the dropped word");

    const std::vector<std::optional<int>> wrapped = {220, 6, 17};
    const auto wrap = ramp_error(wrapped, {10.4 * step, 10.4 * step}, step, 2);
    check(wrap.misread == 0 && wrap.sum_error < 1, "codes wrap at 224");

    throws<std::invalid_argument>([&] { ramp_error({0, 10}, widths, step, 2); }, "too few words");
    throws<std::invalid_argument>([&] { ramp_error(words, widths, 0, 2); }, "zero step");
    throws<std::invalid_argument>([&] { ramp_error({std::nullopt, 10}, {step}, step, 2); }, "unreadable first word");
}

// command line
void cli_ideal()
{
    const auto result = run_cli("--wave " + tdc_file("ideal.txt", {}) + " --vdd 0.7");
    check(result.status == 0, "cli exits 0: " + result.err);
    near(figure(result, "raw_step_ps"), 25, 1e-3, "raw step from the long gates");
    near(figure(result, "count_step_ps"), 25, 0.7, "the long gates' codes give it within two codes");
    check(figure(result, "sum_error_steps") < 1, "ideal GRO within one step");
    near(figure(result, "misread_words"), 0, 0, "no misread");
    near(figure(result, "ramp_gates"), 32, 0, "32 ramp gates");
    near(figure(result, "gate_error_steps"), 0, 1.0 / 32, "no per-gate error");
}

void cli_offset()
{
    // a quarter step too long every gate grows to 8 steps over 32 gates
    Case c;
    c.offset = 0.25;
    const auto result = run_cli("--wave " + tdc_file("offset.txt", c) + " --trace " + scratch + "/trace.csv");
    check(result.status == 0, "cli exits 0: " + result.err);
    near(figure(result, "sum_error_steps"), 8, 1, "offset accumulates");
    near(figure(result, "gate_error_steps"), 0.25, 1.0 / 32, "offset per gate");
    near(figure(result, "raw_step_ps"), 25, 1e-3, "the offset leaves the raw step alone");
    check(read_text(scratch + "/trace.csv").find("gate,ref_ns") == 0, "trace written");
}

void cli_misreads()
{
    Case c;
    c.bad_count_gate = 10;
    const auto jump = run_cli("--wave " + tdc_file("jump.txt", c));
    check(jump.status == 0, "cli exits 0: " + jump.err);
    near(figure(jump, "misread_words"), 2, 0, "a count off by one gives two bad differences");
    check(figure(jump, "sum_error_steps") > 13, "and a 14-step excursion");

    Case m;
    m.mid_rail_gate = 7;
    const auto mid = run_cli("--wave " + tdc_file("mid.txt", m));
    check(mid.status == 0, "cli exits 0: " + mid.err);
    near(figure(mid, "misread_words"), 1, 0, "a mid-rail bit is one misread");
    check(figure(mid, "sum_error_steps") < 1, "the dropped word costs nothing in the sum");
}

void cli_rejects_bad_input()
{
    const std::string wave = scratch + "/ideal.txt";
    Case unpaired;
    unpaired.drop_div = true;
    Case late;
    late.strobe_late = 4 * ns;
    Case primer;
    primer.mid_rail_gate = -2;
    Case slow_ring;
    slow_ring.ring_scale = 1.1;
    write_text(scratch + "/garbled_tdc.txt", " time v(ref)\n 0 0\n 1e-12 0.7q\n");

    const std::map<std::string, std::string> cases = {
        {"missing file", "--wave " + scratch + "/absent.txt"},
        {"missing column", "--wave " + wave + " --strobe 'v(nothing)'"},
        {"garbled file", "--wave " + scratch + "/garbled_tdc.txt"},
        {"garbled number", "--wave " + wave + " --guard-ps 1o0"},
        {"unknown option", "--wave " + wave + " --speed 3"},
        {"a div edge missing", "--wave " + tdc_file("unpaired.txt", unpaired)},
        {"strobe low at the read", "--wave " + tdc_file("late.txt", late)},
        {"unreadable long-gate word", "--wave " + tdc_file("primer.txt", primer)},
        {"no wave", "--vdd 0.7"},
        {"missing ring column", "--wave " + wave + " --ring 'v(nothing)'"},
        {"codes against a ring 10% slower", "--wave " + tdc_file("slow_ring.txt", slow_ring)},
        {"no ring edge in a long gate", "--wave " + wave + " --settle-ps 2900"},
    };
    for (const auto& bad : cases) {
        const auto result = run_cli(bad.second);
        check(result.status != 0 && !result.err.empty() && result.out.empty(), "cli fails on " + bad.first);
    }
}

}

int main(int argc, char** argv)
{
    if (!start(argc, argv, "usage: test_tdc TDC_RAMP SCRATCH_DIR", "tdc"))
        return 2;

    run_case("pairs_gates", pairs_gates);
    run_case("ring_steps", ring_steps);
    run_case("running_sum", running_sum);
    run_case("cli_ideal", cli_ideal);
    run_case("cli_offset", cli_offset);
    run_case("cli_misreads", cli_misreads);
    run_case("cli_rejects_bad_input", cli_rejects_bad_input);

    return finish("test_tdc");
}
