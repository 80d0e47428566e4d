#include "blocks.hpp"
#include "measure.hpp"

#include <algorithm>
#include <cmath>

namespace rovic {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ring_pn_frequency = 3.5e9;

}

Curve::Curve(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y))
{
    if (x_.size() < 2 || x_.size() != y_.size())
        throw BadInput("a curve needs at least two points and as many values as abscissae");
    for (std::size_t i = 1; i < x_.size(); ++i)
        if (!(x_[i] > x_[i - 1]))
            throw BadInput("a curve's abscissae must increase");
}

std::size_t Curve::segment(double x) const
{
    const auto upper = std::upper_bound(x_.begin() + 1, x_.end() - 1, x);
    return static_cast<std::size_t>(upper - x_.begin()) - 1;
}

double Curve::at(double x) const
{
    const std::size_t i = segment(x);
    return y_[i] + (y_[i + 1] - y_[i]) * (x - x_[i]) / (x_[i + 1] - x_[i]);
}

double Curve::slope(double x) const
{
    const std::size_t i = segment(x);
    return (y_[i + 1] - y_[i]) / (x_[i + 1] - x_[i]);
}

double Curve::inverse(double y) const
{
    const bool rising = y_.back() > y_.front();
    std::size_t i = 0;
    while (i + 2 < y_.size() && (rising ? y > y_[i + 1] : y < y_[i + 1]))
        ++i;
    if (y_[i + 1] == y_[i])
        throw BadInput("a flat curve cannot be inverted");
    return x_[i] + (x_[i + 1] - x_[i]) * (y - y_[i]) / (y_[i + 1] - y_[i]);
}

Dac::Dac(const Fit& fit) : vset_(fit.vset) {}

double Dac::vset(int code) const
{
    return vset_.at(static_cast<std::size_t>(std::clamp(code, 0, dac_codes - 1)));
}

Regulator::Regulator(const Fit& fit)
    : tau_(1 / (2 * pi * fit.regulator_pole)), fall_(fit.regulator_fall)
{
    std::vector<double> vset;
    for (const double code : fit.tuning_codes)
        vset.push_back(fit.vset.at(static_cast<std::size_t>(code)));
    rail_ = Curve(vset, fit.rail);
}

double Regulator::rail_for(double vset) const
{
    return rail_.at(vset);
}

void Regulator::settle(double vset)
{
    target_ = rail_for(vset);
    value_ = target_;
}

void Regulator::set_target(double t, double vset)
{
    value_ = value_at(t);
    time_ = t;
    target_ = rail_for(vset);
}

double Regulator::value_at(double t) const
{
    const double dt = t - time_;
    if (dt <= 0)
        return value_;

    if (value_ <= target_)
        return target_ + (value_ - target_) * std::exp(-dt / tau_);

    // slewing down at the fitted rate until the linear response is slower
    const double knee = fall_ * tau_;
    const double excess = value_ - target_;
    if (excess <= knee)
        return target_ + excess * std::exp(-dt / tau_);
    const double slewing = (excess - knee) / fall_;
    if (dt <= slewing)
        return value_ - fall_ * dt;
    return target_ + knee * std::exp(-(dt - slewing) / tau_);
}

Flicker::Flicker(double level, double f_low, double f_high)
{
    const double ratio = std::sqrt(10.0);
    for (double corner = f_low; corner <= f_high * 1.0001; corner *= ratio)
        corners_.push_back(corner);
    state_.assign(corners_.size(), 0.0);
    sigma_ = std::sqrt(level * std::log(ratio));
}

double Flicker::next(double dt, std::mt19937_64& random)
{
    std::normal_distribution<double> normal;
    double sum = 0;
    for (std::size_t k = 0; k < corners_.size(); ++k) {
        const double a = std::exp(-2 * pi * corners_[k] * dt);
        state_[k] = a * state_[k] + std::sqrt(1 - a * a) * sigma_ * normal(random);
        sum += state_[k];
    }
    return sum;
}

NoiseLevels noise_levels(const Fit& fit)
{
    NoiseLevels levels;
    // white frequency noise of the ring, as a fraction of its frequency, one-sided
    const double h = 2 * std::pow(10.0, fit.ring_pn_1mhz_dbc / 10) * 1e12;
    levels.ring_white = h / (ring_pn_frequency * ring_pn_frequency);
    levels.ring_flicker = levels.ring_white * fit.ring_flicker_corner;
    levels.rail_white = fit.rail_noise * fit.rail_noise;
    levels.rail_flicker = levels.rail_white * fit.rail_flicker_corner;
    const double floor = 2 * std::pow(10.0, fit.ref_floor_dbc / 10);
    levels.ref_jitter = std::sqrt(floor * fit.fref / 2) / (2 * pi * fit.fref);
    return levels;
}

Oscillator::Oscillator(const Fit& fit, const Dac& dac, const Regulator& regulator, bool noisy, std::uint64_t seed)
    : dac_(dac), regulator_(regulator), noisy_(noisy), levels_(noise_levels(fit)),
      ring_flicker_(levels_.ring_flicker, 1e4, 1e8), rail_flicker_(levels_.rail_flicker, 1e4, 1e8), random_(seed)
{
    for (int band = 0; band < band_count; ++band)
        bands_[band] = Curve(fit.rail, fit.tuning_bands[band]);
}

double Oscillator::frequency(int band, double vreg) const
{
    return bands_.at(static_cast<std::size_t>(band)).at(vreg);
}

double Oscillator::rail_gain(int band, double vreg) const
{
    return bands_.at(static_cast<std::size_t>(band)).slope(vreg);
}

double Oscillator::code_frequency(int band, int code) const
{
    return frequency(band, regulator_.rail_for(dac_.vset(code)));
}

double Oscillator::code_gain(int band, int code) const
{
    const int low = std::max(0, code - 16);
    const int high = std::min(dac_codes - 1, code + 16);
    return (code_frequency(band, high) - code_frequency(band, low)) / (high - low);
}

double Oscillator::period(double vreg)
{
    const double nominal = 1 / scaled_frequency(band_, vreg);
    if (!noisy_)
        return nominal;

    const double rail = std::sqrt(levels_.rail_white / (2 * nominal)) * normal_(random_) +
                        rail_flicker_.next(nominal, random_);
    const double ring = std::sqrt(levels_.ring_white / (2 * nominal)) * normal_(random_) +
                        ring_flicker_.next(nominal, random_);
    return 1 / (scaled_frequency(band_, vreg + rail) * (1 + ring));
}

Divider::Divider(const Fit& fit) : counts_(fit.divider_counts), delay_(fit.divider_delay) {}

void Divider::set_mode(int mode)
{
    if (mode < 0 || mode > 2)
        throw BadInput("divider mode " + std::to_string(mode) + " does not exist");
    mode_ = mode;
}

bool Divider::clock()
{
    if (!running_)
        return false;
    if (++count_ < counts_[mode_])
        return false;
    count_ = 0;
    return true;
}

int Gro::code() const
{
    return static_cast<int>(std::fmod(std::floor(phase_), 224.0));
}

GroWord gro_word(int code)
{
    // p0..p6 start at 0101010, stage (s - 1) mod 7 flips on step s, and the counter steps as p0 rises
    GroWord word;
    const int state = code % 14;
    for (int k = 1; k <= state; ++k)
        word.phase ^= 1u << ((k - 1) % 7);
    word.count = static_cast<unsigned>(code / 14 + (state != 0)) & 15u;
    return word;
}

int Gate::edge(Pin pin)
{
    if (first_ < 0) {
        first_ = pin;
        last_first_ = pin;
        return 1;
    }
    if (pin == first_)
        return 0;
    first_ = -1;
    return -1;
}

}
