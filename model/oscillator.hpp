#pragma once

#include <cstddef>
#include <istream>
#include <string>
#include <vector>

namespace rovic {

// edge statistics
double edge_frequency(const std::vector<double>& edges, double start, double stop);
// a tone at modulation (0 for none) is fitted beside the ideal clock, so that a window of
// whole periods is not needed
double tie_peak_to_peak(const std::vector<double>& edges, double start, double stop, double modulation = 0);
double mean_value(const std::vector<double>& time, const std::vector<double>& value, double start, double stop);
double duty_cycle(const std::vector<double>& rising, const std::vector<double>& falling, double start, double stop);

struct DelaySpread {
    double mean = 0;
    double peak_to_peak = 0;
};

// each edge of from is paired with the first edge of to that follows it
DelaySpread delay_spread(const std::vector<double>& from, const std::vector<double>& to, double start, double stop);

// amplitude of the tone at frequency, fitted with an offset over the window
double tone_amplitude(const std::vector<double>& time, const std::vector<double>& value, double frequency,
                      double start, double stop);


// tuning curves
struct TuningPoint {
    int band = 0;
    int code = 0;
    double frequency = 0;
};

std::vector<TuningPoint> parse_curves(std::istream& in, const std::string& source);
std::vector<TuningPoint> read_curves(const std::string& path);

struct BandOverlap {
    double smallest = 0;
    int band = 0;  // overlap of band and band + 1
};

BandOverlap band_overlap(const std::vector<TuningPoint>& points);

}
