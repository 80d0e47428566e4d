#include "gro.hpp"
#include "checks.hpp"

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <map>
#include <string>
#include <vector>

using namespace rovic;
using namespace rovic::test;

namespace {

constexpr double ns = 1e-9;
constexpr double ps = 1e-12;
constexpr double vdd = 0.7;

// ring model
// Stage (s - 1) mod 7 flips on step s, starting from p0..p6 = 0101010.
unsigned phase_for(int state)
{
    unsigned phase = 0x2a;
    for (int k = 1; k <= state; ++k)
        phase ^= 1u << ((k - 1) % 7);
    return phase;
}

// word files
unsigned word_for(int code)
{
    return phase_for(code % 14) | static_cast<unsigned>(code / 14) << 7;
}

std::string gro_file(const std::string& name, const std::vector<int>& codes)
{
    const std::string path = scratch + "/" + name;
    std::vector<std::string> names = bus_names("v(p", 7);
    for (const auto& column : bus_names("v(c", 4))
        names.push_back(column);

    std::ofstream file(path);
    file << " time";
    for (const auto& column : names)
        file << ' ' << column;
    file << '\n';

    // word k is held from 3k ns, with a 30 ps edge centred there
    char text[32];
    for (long row = 0; row <= 1500 * static_cast<long>(codes.size()); ++row) {
        const double t = 2 * row * ps;
        std::snprintf(text, sizeof text, " %.9e", t);
        file << text;
        for (int bit = 0; bit < 11; ++bit) {
            double value = word_for(codes[0]) >> bit & 1u;
            for (std::size_t k = 1; k < codes.size(); ++k) {
                const double change = static_cast<double>(word_for(codes[k]) >> bit & 1u) -
                                      static_cast<double>(word_for(codes[k - 1]) >> bit & 1u);
                value += change * std::min(1.0, std::max(0.0, 0.5 + (t - 3.0 * k * ns) / (30 * ps)));
            }
            std::snprintf(text, sizeof text, " %.9e", vdd * value);
            file << text;
        }
        file << '\n';
    }
    return path;
}

// decode
void reference_states()
{
    check(gro_state(0x2a) == 0, "0101010 is state 0");
    check(gro_state(0x2b) == 1, "p0 high is state 1");
    check(gro_state(0x55) == 7, "1010101 is state 7");
    check(gro_state(0x54) == 8, "p0 low again is state 8");
}

void every_state()
{
    for (const unsigned count : {0u, 5u, 15u})
        for (int state = 0; state < 14; ++state) {
            const int transitions = 14 * static_cast<int>(count) + state - (state == 0 ? 0 : 14);
            check(gro_code(phase_for(state), count) == (transitions + 224) % 224,
                  "count " + std::to_string(count) + " state " + std::to_string(state));
        }

    check(gro_code(phase_for(13), 1) == 13, "state 13 reads the count taken at state 1");
    check(gro_code(phase_for(0), 1) == 14, "state 0 closes the count's cycle");
    check(gro_code(phase_for(1), 2) == 15, "p0 rising steps the counter");
    check(gro_code(phase_for(13), 0) == 223, "last code is 223");
    check(gro_code(phase_for(0), 0) == 0, "the step after 223 is 0");
    check(gro_steps(223, 0) == 1 && gro_steps(0, 223) == 223 && gro_steps(200, 16) == 40, "differences wrap at 224");
}

void bubbles()
{
    // A 7-stage word always holds an odd number of bubbles, so the smallest
    // ambiguous case has three.
    check(gro_state(0x66) == 9, "0110011 has bubbles at 2, 4 and 6");
    check(gro_state(0x42) == 10, "0100001 has bubbles at 3, 4 and 5");
    check(gro_state(0x3a) == 0, "0101110 has bubbles at 0, 4 and 5");
    throws<std::invalid_argument>([] { gro_state(0x80); }, "eighth phase bit");
    throws<std::invalid_argument>([] { gro_code(0x2a, 16); }, "fifth count bit");
}

// raw step
void known_step()
{
    near(raw_step(200, 16, 136, 1 * ns, 3 * ns) / ps, 25, 1e-9, "25 ps from 40 and 120 steps");
    near(raw_step(0, 40, 160, 1 * ns, 3 * ns) / ps, 25, 1e-9, "25 ps without wrap");
    throws<std::invalid_argument>([] { raw_step(0, 40, 160, 3 * ns, 1 * ns); }, "swapped widths");
    throws<std::invalid_argument>([] { raw_step(0, 40, 80, 1 * ns, 3 * ns); }, "equal step counts");
    throws<std::invalid_argument>([] { raw_step(0, 120, 160, 1 * ns, 3 * ns); }, "wider gate with fewer steps");
}

void reads_words()
{
    const Waveform wave = read_waveform(gro_file("words.txt", {200, 16, 136}));
    const auto phases = bus_names("v(p", 7);
    const auto counts = bus_names("v(c", 4);
    check(sample_bits(wave, phases, 2 * ns, vdd) == phase_for(200 % 14), "phases of the first word");
    check(sample_bits(wave, counts, 5 * ns, vdd) == 1, "count of the second word");
    throws<std::invalid_argument>([&] { sample_bits(wave, phases, 3 * ns + 1 * ps, vdd); }, "bit read mid-transition");
    throws<std::invalid_argument>([&] { sample_bits(wave, phases, 12 * ns, vdd); }, "sample past the run");
}

// command line
void cli_measures()
{
    const std::string wave = gro_file("step.txt", {200, 16, 136});
    const auto result = run_cli("--wave " + wave + " --vdd 0.7 --samples 2e-9,5e-9,8e-9 --widths 1e-9,3e-9 "
                                "--phase-prefix 'v(p' --count-prefix 'v(c'");
    check(result.status == 0, "cli exits 0: " + result.err);
    near(figure(result, "gro_step_ps"), 25, 1e-4, "cli gro_step_ps");
    near(figure(result, "gro_gate1_steps"), 40, 0, "cli gro_gate1_steps");
    near(figure(result, "gro_gate2_steps"), 120, 0, "cli gro_gate2_steps");
    check(result.out.find("rror") == std::string::npos, "stdout free of failure words");
}

void cli_rejects_bad_input()
{
    const std::string wave = scratch + "/step.txt";
    const std::string good = " --samples 2e-9,5e-9,8e-9 --widths 1e-9,3e-9";
    write_text(scratch + "/garbled.txt", " time v(p0)\n 0 0\n 1e-12 0.7q\n");

    const std::map<std::string, std::string> cases = {
        {"missing file", "--wave " + scratch + "/absent.txt" + good},
        {"missing column", "--wave " + wave + good + " --count-prefix 'v(q'"},
        {"garbled number in the file", "--wave " + scratch + "/garbled.txt" + good},
        {"garbled sample time", "--wave " + wave + " --samples 2e-9,5x-9,8e-9 --widths 1e-9,3e-9"},
        {"two sample times", "--wave " + wave + " --samples 2e-9,5e-9 --widths 1e-9,3e-9"},
        {"swapped widths", "--wave " + wave + " --samples 2e-9,5e-9,8e-9 --widths 3e-9,1e-9"},
        {"bit read mid-transition", "--wave " + wave + " --samples 2e-9,3.001e-9,8e-9 --widths 1e-9,3e-9"},
        {"wider gate not longer", "--wave " + gro_file("short.txt", {0, 120, 160}) + good},
        {"no widths", "--wave " + wave + " --samples 2e-9,5e-9,8e-9"},
    };
    for (const auto& bad : cases) {
        const auto result = run_cli(bad.second);
        check(result.status != 0 && !result.err.empty() && result.out.empty(), "cli fails on " + bad.first);
    }
}

}

int main(int argc, char** argv)
{
    if (!start(argc, argv, "usage: test_gro GRO_STEP SCRATCH_DIR", "gro"))
        return 2;

    run_case("reference_states", reference_states);
    run_case("every_state", every_state);
    run_case("bubbles", bubbles);
    run_case("known_step", known_step);
    run_case("reads_words", reads_words);
    run_case("cli_measures", cli_measures);
    run_case("cli_rejects_bad_input", cli_rejects_bad_input);

    return finish("test_gro");
}
