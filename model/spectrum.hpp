#pragma once

#include <vector>

namespace rovic {

// closed-loop response from |H| sampled on increasing frequencies
struct Response {
    double bandwidth = 0;
    double peaking_db = 0;
    double peak_frequency = 0;
};

Response closed_loop_response(const std::vector<double>& frequency, const std::vector<double>& magnitude);

// rms jitter in seconds from single-sideband phase noise in dBc/Hz, power law between points
double integrated_jitter(const std::vector<double>& frequency, const std::vector<double>& ssb_dbc,
                         double carrier, double f_low, double f_high);

// least-squares period of a run of edges
double mean_period(const std::vector<double>& edges);

// one-sided power spectral density by averaged Hann-windowed periodograms
struct Spectrum {
    std::vector<double> frequency;
    std::vector<double> density;
    double resolution = 0;
};

Spectrum noise_spectrum(const std::vector<double>& samples, double rate, std::size_t segment);

// rms time error of edges spaced about 1/rate against their own line, from f_low to f_high,
// summed over the bins of their averaged spectrum
double edge_jitter(const std::vector<double>& edges, double rate, double f_low, double f_high, std::size_t segment);

}
