#pragma once

#include <cstddef>
#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace rovic {

class BadInput : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// waveform table
struct Waveform {
    std::string source;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    std::size_t rows() const { return columns.empty() ? 0 : columns[0].size(); }
    const std::vector<double>& time() const { return columns.at(0); }
    bool has(const std::string& name) const;
    const std::vector<double>& column(const std::string& name) const;
};

// a whole field as a finite number; a denormal reads as zero
double parse_number(const std::string& text, const std::string& where);

Waveform parse_waveform(std::istream& in, const std::string& source);
Waveform read_waveform(const std::string& path);

// edges
enum class Slope { rising, falling };

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double threshold, Slope slope);
double value_at(const std::vector<double>& time, const std::vector<double>& value, double t);
std::size_t count_in(const std::vector<double>& edges, double start, double stop);

// phase error
enum class Pairing { paired, missing, truncated };

struct PhaseSample {
    double ref_time = 0;
    double div_time = 0;
    double error_steps = 0;
    Pairing pairing = Pairing::missing;
};

std::vector<PhaseSample> phase_errors(const std::vector<double>& ref_edges,
                                      const std::vector<double>& div_edges, double ref_period,
                                      double step, double setpoint, double begin, double end);
const PhaseSample* first_paired(const std::vector<PhaseSample>& samples);

struct Settling {
    bool settled = false;
    std::size_t index = 0;
    double time = 0;
    std::size_t cycles_left = 0;
    double last_excursion_time = 0;
};

Settling settle(const std::vector<PhaseSample>& samples, double window, std::size_t min_cycles);

// cycle count
double edge_midpoint(const std::vector<double>& edges, double t);

struct CycleCount {
    double start = 0;
    double stop = 0;
    long count = 0;
    long expected = 0;
    long error = 0;
};

CycleCount count_cycles(const std::vector<double>& osc_edges, double ref_time, double ref_period,
                        int n, int periods, double end);

// digital code
std::vector<unsigned> sample_codes(const std::vector<double>& time,
                                   const std::vector<const std::vector<double>*>& bits,
                                   const std::vector<double>& ref_edges, double threshold,
                                   double guard);

struct CodeChange {
    bool found = false;
    std::size_t ref_index = 0;
    double time = 0;
    unsigned before = 0;
    unsigned after = 0;
};

CodeChange first_code_change(const std::vector<double>& time,
                             const std::vector<const std::vector<double>*>& bits,
                             const std::vector<double>& ref_edges,
                             const std::vector<unsigned>& codes, double threshold, double guard);

// correction sign
double mean_frequency(const std::vector<double>& edges, double start, double stop);

struct Correction {
    int sign = 0;
    double f_before = 0;
    double f_after = 0;
    double before_start = 0;
    double after_start = 0;
};

Correction correction_sign(const std::vector<double>& osc_edges,
                           const std::vector<double>& ref_edges, double ref_period,
                           double change_time, double initial_error);

// reference spur
double spur_dbc(double f_osc, double tie_amplitude);

struct SpurFit {
    double f_osc = 0;
    std::size_t edges = 0;
    std::vector<double> tie_amplitude;

    double dbc(std::size_t harmonic) const;
    std::size_t largest_harmonic() const;
};

SpurFit reference_spur(const std::vector<double>& osc_edges, double start, double ref_period,
                       int periods, int harmonics);

// tones at fref and at fref/2, fitted over an even number of reference periods
struct SpurTones {
    double f_osc = 0;
    double reference_dbc = 0;
    double half_dbc = 0;

    double worst_dbc() const;
};

SpurTones spur_tones(const std::vector<double>& osc_edges, double start, double ref_period, int periods);

// the same tones over consecutive windows of a long run, worst and power mean
struct SpurWindows {
    int windows = 0;
    double reference_worst_dbc = 0;
    double reference_mean_dbc = 0;
    double half_worst_dbc = 0;
    double half_mean_dbc = 0;

    double worst_dbc() const;
};

SpurWindows spur_windows(const std::vector<double>& osc_edges, double start, double ref_period, int periods,
                         int windows);

// an ideal clock with RC edges, for the numerical floor of the spur
struct IdealClock {
    double first_edge = 0;
    double frequency = 0;
    double tau = 0;
    double vdd = 0;

    double value(double t) const;
};

double rising_slope(const std::vector<double>& time, const std::vector<double>& value, double threshold,
                    double start, double stop);
SpurTones spur_floor(const std::vector<double>& time, const IdealClock& clock, double start,
                     double ref_period, int periods);

double largest_step(const std::vector<double>& time, double start, double stop);

// supply and flags
double peak_to_peak(const std::vector<double>& time, const std::vector<double>& value, double start, double stop);

struct FlagRise {
    bool held = false;
    double time = 0;
    std::size_t rises = 0;
};

FlagRise flag_rise(const std::vector<double>& time, const std::vector<double>& value, double threshold);
void check_start(double measured, double expected, double tolerance);

// supply power
double mean_power_mw(const std::vector<double>& time, const std::vector<double>& current,
                     double vdd, double start, double stop);

}
