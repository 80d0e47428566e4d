#pragma once

#include "blocks.hpp"
#include "fit.hpp"
#include "spectrum.hpp"

#include <complex>
#include <string>
#include <vector>

namespace rovic {

// proportional-integral filter as the logic applies it, in codes per raw step
struct LoopFilter {
    double proportional = 0;
    double proportional_next = 0;
    double integral = 0;
    int latency = 1;

    std::complex<double> at(std::complex<double> z) const;
};

// the filter measured from the Verilated logic in track mode, with words of known error
LoopFilter measure_filter(int gain_multiplier);

// linear loop at one operating point, sampled at the reference rate
class LinearLoop {
public:
    LinearLoop(const Fit& fit, const LoopFilter& filter, double detector_gain, double gain_scale);

    std::complex<double> open_loop(double f) const;
    std::complex<double> closed_loop(double f) const;
    std::complex<double> error(double f) const;
    Response response() const;

    // phase error a cycle, in raw steps, after an initial error, with no quantization
    std::vector<double> step_response(double initial, int cycles) const;

private:
    std::complex<double> regulator(std::complex<double> z) const;

    LoopFilter filter_;
    double gain_;
    double fref_;
    double a_;
    double b_;
};

// largest departure of one DAC step between codes low and high from the mean step over
// low - 16 to high + 16, in those mean steps
double dac_step_error(const Fit& fit, int low, int high);

// raw steps a reference cycle for each code: G = T_ref K / (f_out step)
double detector_gain(const Fit& fit, double code_gain, int n);

struct NoiseBudget {
    std::vector<double> frequency;
    std::vector<std::string> sources;
    std::vector<std::vector<double>> ssb_dbc;
    std::vector<double> total_dbc;
    std::vector<double> jitter;
    double total_jitter = 0;
};

// phase noise at the output by source, through the loop's transfers
NoiseBudget noise_budget(const Fit& fit, const LinearLoop& loop, int n, double code_gain, double rail_gain);

}
