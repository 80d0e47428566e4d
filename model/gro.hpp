#pragma once

#include "measure.hpp"

#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace rovic {

constexpr int gro_stages = 7;
constexpr int gro_count_bits = 4;
constexpr int gro_range = 224;

// tdc word
int gro_state(unsigned phase_bits);
int gro_code(unsigned phase_bits, unsigned count_bits);
int gro_steps(int from, int to);

// latched bits
std::vector<std::string> bus_names(const std::string& prefix, int width);
unsigned sample_bits(const Waveform& wave, const std::vector<std::string>& names, double t, double vdd);

// raw step
double raw_step(int word0, int word1, int word2, double width1, double width2);

// raw step from the edges of one ring node while the ring runs free, over whole periods
struct RingSpan {
    double time = 0;
    int half_periods = 0;
};

RingSpan ring_span(const std::vector<double>& edges, double start, double stop);
// the spans of the windows that hold three ring edges or more, at least one
std::vector<RingSpan> ring_spans(const std::vector<double>& edges, const std::vector<std::pair<double, double>>& windows);
double ring_step(const std::vector<RingSpan>& spans);

// gates from edges at the gate's input pins
struct RampGate {
    double ref_time = 0;
    double div_time = 0;
    double width = 0;
    double close_time = 0;
    double sample_time = 0;
};

std::vector<RampGate> pair_gates(const std::vector<double>& ref_edges, const std::vector<double>& div_edges,
                             double max_width, double guard, double end);

// running sum of codes against the input time
struct RampError {
    std::vector<double> running;
    double sum_error = 0;
    double mean_error = 0;
    int misread = 0;
};

RampError ramp_error(const std::vector<std::optional<int>>& words, const std::vector<double>& widths, double step,
                     double misread_steps);

}
