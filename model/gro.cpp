#include "gro.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

namespace rovic {

int gro_state(unsigned phase_bits)
{
    if (phase_bits >> gro_stages)
        throw std::invalid_argument("phase word " + std::to_string(phase_bits) + " has more than 7 bits");

    // The logic takes the lowest-numbered bubble when a node was latched
    // mid-transition, so the search runs upwards and stops at the first.
    const auto bit = [&](int k) { return (phase_bits >> k) & 1u; };
    for (int b = 0; b < gro_stages; ++b) {
        const int before = (b + gro_stages - 1) % gro_stages;
        if (bit(b) == bit(before))
            return b + ((bit(b) ^ (b & 1u)) ? gro_stages : 0);
    }
    throw std::invalid_argument("phase word " + std::to_string(phase_bits) + " has no bubble");
}

int gro_code(unsigned phase_bits, unsigned count_bits)
{
    if (count_bits >> gro_count_bits)
        throw std::invalid_argument("count word " + std::to_string(count_bits) + " has more than 4 bits");
    // the counter steps as p0 rises (state 0 to 1), so states 1 to 13 read one count ahead
    const int state = gro_state(phase_bits);
    const int ahead = state == 0 ? 0 : 2 * gro_stages;
    return (2 * gro_stages * static_cast<int>(count_bits) + state - ahead + gro_range) % gro_range;
}

int gro_steps(int from, int to)
{
    return ((to - from) % gro_range + gro_range) % gro_range;
}

std::vector<std::string> bus_names(const std::string& prefix, int width)
{
    long open = 0;
    for (const char c : prefix)
        open += c == '(' ? 1 : c == ')' ? -1 : 0;

    std::vector<std::string> names;
    for (int bit = 0; bit < width; ++bit)
        names.push_back(prefix + std::to_string(bit) + (open > 0 ? ")" : ""));
    return names;
}

unsigned sample_bits(const Waveform& wave, const std::vector<std::string>& names, double t, double vdd)
{
    const auto& time = wave.time();
    if (t < time.front() || t > time.back()) {
        std::ostringstream why;
        why << wave.source << ": sample time " << t << " s lies outside the run";
        throw std::invalid_argument(why.str());
    }

    const double threshold = 0.5 * vdd;
    unsigned bits = 0;
    for (std::size_t bit = 0; bit < names.size(); ++bit) {
        const double value = value_at(time, wave.column(names[bit]), t);
        if (std::fabs(value - threshold) < 0.1 * vdd) {
            std::ostringstream why;
            why << wave.source << ": " << names[bit] << " is " << value << " V at " << t
                << " s, too close to " << threshold << " V to read";
            throw std::invalid_argument(why.str());
        }
        if (value > threshold)
            bits |= 1u << bit;
    }
    return bits;
}

double raw_step(int word0, int word1, int word2, double width1, double width2)
{
    for (const int word : {word0, word1, word2})
        if (word < 0 || word >= gro_range)
            throw std::invalid_argument("code " + std::to_string(word) + " is outside 0 to 223");
    if (!(width2 > width1) || !(width1 > 0))
        throw std::invalid_argument("the second gate must be wider than the first, and both positive");

    const int steps1 = gro_steps(word0, word1);
    const int steps2 = gro_steps(word1, word2);
    if (steps2 <= steps1)
        throw std::invalid_argument("the wider gate gave " + std::to_string(steps2) + " steps, not more than the " +
                                    std::to_string(steps1) + " of the narrower one");
    return (width2 - width1) / (steps2 - steps1);
}

RingSpan ring_span(const std::vector<double>& edges, double start, double stop)
{
    if (!std::is_sorted(edges.begin(), edges.end()))
        throw std::invalid_argument("ring edges are not in time order");
    const auto first = std::lower_bound(edges.begin(), edges.end(), start);
    const auto last = std::upper_bound(edges.begin(), edges.end(), stop);
    const long count = last - first;

    // an even number of half periods, so the rise and fall delays of the node cancel
    const int half_periods = static_cast<int>((count - 1) / 2 * 2);
    if (count < 3 || half_periods < 2)
        throw std::invalid_argument("fewer than three ring edges between " + std::to_string(start) + " and " +
                                    std::to_string(stop) + " s");
    return {*(first + half_periods) - *first, half_periods};
}

std::vector<RingSpan> ring_spans(const std::vector<double>& edges, const std::vector<std::pair<double, double>>& windows)
{
    // a slow ring can turn fewer than three times in the short gate, and the long gate still serves
    std::vector<RingSpan> spans;
    for (const auto& [start, stop] : windows) {
        const long count = std::upper_bound(edges.begin(), edges.end(), stop) -
                           std::lower_bound(edges.begin(), edges.end(), start);
        if (count >= 3)
            spans.push_back(ring_span(edges, start, stop));
    }
    if (spans.empty())
        throw std::invalid_argument("no gate holds three ring edges");
    return spans;
}

double ring_step(const std::vector<RingSpan>& spans)
{
    double time = 0;
    int half_periods = 0;
    for (const auto& span : spans) {
        time += span.time;
        half_periods += span.half_periods;
    }
    if (half_periods <= 0 || !(time > 0))
        throw std::invalid_argument("no whole ring period to take the raw step from");
    return time / (half_periods * gro_stages);
}

std::vector<RampGate> pair_gates(const std::vector<double>& ref_edges, const std::vector<double>& div_edges,
                             double max_width, double guard, double end)
{
    if (ref_edges.empty())
        throw std::invalid_argument("no ref edge at the gate pins");
    if (ref_edges.size() != div_edges.size())
        throw std::invalid_argument(std::to_string(ref_edges.size()) + " ref edges but " +
                                    std::to_string(div_edges.size()) + " div edges at the gate pins");

    std::vector<RampGate> gates;
    for (std::size_t k = 0; k < ref_edges.size(); ++k) {
        RampGate gate;
        gate.ref_time = ref_edges[k];
        gate.div_time = div_edges[k];
        gate.width = std::fabs(gate.div_time - gate.ref_time);
        gate.close_time = std::max(gate.ref_time, gate.div_time);
        if (gate.width > max_width)
            throw std::invalid_argument("gate " + std::to_string(k) + " is wider than the longest gate allowed");
        if (!gates.empty() && std::min(gate.ref_time, gate.div_time) <= gates.back().close_time)
            throw std::invalid_argument("gate " + std::to_string(k) + " opens before gate " + std::to_string(k - 1) +
                                        " has closed");
        gates.push_back(gate);
    }

    // each word is read just before the next gate opens, or a guard before the end of the run
    for (std::size_t k = 0; k < gates.size(); ++k) {
        const double next = k + 1 < gates.size() ? std::min(gates[k + 1].ref_time, gates[k + 1].div_time) : end;
        gates[k].sample_time = next - guard;
        if (gates[k].sample_time <= gates[k].close_time + guard)
            throw std::invalid_argument("no time to read the word of gate " + std::to_string(k));
    }
    return gates;
}

RampError ramp_error(const std::vector<std::optional<int>>& words, const std::vector<double>& widths, double step,
                     double misread_steps)
{
    if (words.size() != widths.size() + 1)
        throw std::invalid_argument("a ramp of " + std::to_string(widths.size()) + " gates needs " +
                                    std::to_string(widths.size() + 1) + " words");
    if (widths.empty())
        throw std::invalid_argument("no gate in the ramp");
    if (!(step > 0))
        throw std::invalid_argument("the raw step must be positive");
    if (!words.front())
        throw std::invalid_argument("the word before the ramp could not be read");

    // a word that could not be read is dropped, so the next difference spans both gates
    RampError result;
    int last = *words.front();
    double time = 0;
    double sum = 0;
    for (std::size_t k = 0; k < widths.size(); ++k) {
        time += widths[k];
        const auto& word = words[k + 1];
        if (!word) {
            ++result.misread;
            result.running.push_back(sum);
            continue;
        }
        const double error = gro_steps(last, *word) - time / step;
        if (std::fabs(error) > misread_steps)
            ++result.misread;
        sum += error;
        last = *word;
        time = 0;
        result.running.push_back(sum);
        result.sum_error = std::max(result.sum_error, std::fabs(sum));
    }
    result.mean_error = sum / static_cast<double>(widths.size());
    return result;
}

}
