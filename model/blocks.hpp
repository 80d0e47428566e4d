#pragma once

#include "fit.hpp"

#include <array>
#include <cstdint>
#include <random>
#include <vector>

namespace rovic {

// piecewise-linear curve, extended linearly past its ends
class Curve {
public:
    Curve() = default;
    Curve(std::vector<double> x, std::vector<double> y);

    double at(double x) const;
    double slope(double x) const;
    double inverse(double y) const;

private:
    std::size_t segment(double x) const;

    std::vector<double> x_;
    std::vector<double> y_;
};

class Dac {
public:
    explicit Dac(const Fit& fit);

    double vset(int code) const;

private:
    std::vector<double> vset_;
};

// one-pole response of vreg whose falling rate is limited
class Regulator {
public:
    explicit Regulator(const Fit& fit);

    double rail_for(double vset) const;
    void settle(double vset);
    void set_target(double t, double vset);
    double value_at(double t) const;
    double pole() const { return 1 / (2 * pi * tau_); }

    static constexpr double pi = 3.14159265358979323846;

private:
    Curve rail_;
    double tau_;
    double fall_;
    double time_ = 0;
    double value_ = 0;
    double target_ = 0;
};

// sum of first-order processes, one every half decade, giving a 1/f spectrum
class Flicker {
public:
    Flicker(double level, double f_low, double f_high);

    double next(double dt, std::mt19937_64& random);

private:
    std::vector<double> corners_;
    std::vector<double> state_;
    double sigma_ = 0;
};

struct NoiseLevels {
    double ring_white = 0;
    double ring_flicker = 0;
    double rail_white = 0;
    double rail_flicker = 0;
    double ref_jitter = 0;
};

NoiseLevels noise_levels(const Fit& fit);

class Oscillator {
public:
    Oscillator(const Fit& fit, const Dac& dac, const Regulator& regulator, bool noisy, std::uint64_t seed);

    double frequency(int band, double vreg) const;
    // the fitted frequency with the drift scale, as the running ring has it
    double scaled_frequency(int band, double vreg) const { return scale_ * frequency(band, vreg); }
    double rail_gain(int band, double vreg) const;
    double code_frequency(int band, int code) const;
    double code_gain(int band, int code) const;

    void set_band(int band) { band_ = band; }
    void set_scale(double scale) { scale_ = scale; }
    int band() const { return band_; }
    double period(double vreg);

private:
    std::array<Curve, band_count> bands_;
    const Dac& dac_;
    const Regulator& regulator_;
    int band_ = 8;
    double scale_ = 1;
    bool noisy_;
    NoiseLevels levels_;
    Flicker ring_flicker_;
    Flicker rail_flicker_;
    std::mt19937_64 random_;
    std::normal_distribution<double> normal_;
};

// counts oscillator edges; div follows the last of each group after the fitted delay
class Divider {
public:
    explicit Divider(const Fit& fit);

    void set_mode(int mode);
    void hold() { running_ = false; count_ = 0; }
    void release() { running_ = true; }
    bool running() const { return running_; }
    bool clock();
    double delay() const { return delay_; }
    int ratio() const { return counts_[mode_]; }

private:
    std::array<int, 3> counts_;
    double delay_;
    int mode_ = 1;
    int count_ = 0;
    bool running_ = false;
};

// gated ring oscillator: phase runs only while en is high, in raw steps
class Gro {
public:
    explicit Gro(double step) : step_(step) {}

    void start(double t) { start_ = t; }
    void stop(double t) { phase_ += (t - start_) / step_; }
    void set_phase(double steps) { phase_ = steps; }
    double phase() const { return phase_; }
    int code() const;
    double step() const { return step_; }

private:
    double step_;
    double start_ = 0;
    double phase_ = 0;
};

struct GroWord {
    unsigned phase = 0x2a;
    unsigned count = 0;
};

GroWord gro_word(int code);

// TSPC flop pair: en from the first of ref and div to the second
class Gate {
public:
    enum Pin { ref, div };

    Gate(double ref_delay, double div_delay) : delays_{ref_delay, div_delay} {}

    double delay(Pin pin) const { return swap_ ? delays_[1 - pin] : delays_[pin]; }
    void set_swap(bool swap) { swap_ = swap; }

    // returns +1 when en rises, -1 when it falls, 0 when the edge is ignored
    int edge(Pin pin);
    bool open() const { return first_ >= 0; }
    bool ref_first() const { return last_first_ == ref; }

private:
    std::array<double, 2> delays_;
    bool swap_ = false;
    int first_ = -1;
    int last_first_ = ref;
};

}
