#pragma once

#include "measure.hpp"

#include <string>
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

}
