#include "spectrum.hpp"
#include "measure.hpp"

#include <cmath>
#include <complex>

namespace rovic {

namespace {

constexpr double pi = 3.14159265358979323846;

void check_axis(const std::vector<double>& frequency, std::size_t values, const char* what)
{
    if (frequency.size() < 2 || frequency.size() != values)
        throw BadInput(std::string(what) + " needs at least two points and one value for each frequency");
    for (std::size_t i = 0; i < frequency.size(); ++i) {
        if (!(frequency[i] > 0) || !std::isfinite(frequency[i]))
            throw BadInput(std::string(what) + ": frequencies must be positive and finite");
        if (i > 0 && !(frequency[i] > frequency[i - 1]))
            throw BadInput(std::string(what) + ": frequencies must increase");
    }
}

// integral of a power law through (f1, s1) and (f2, s2) from a to b
double power_law_integral(double f1, double s1, double f2, double s2, double a, double b)
{
    const double k = std::log(s2 / s1) / std::log(f2 / f1);
    if (std::fabs(k + 1) < 1e-9)
        return s1 * f1 * std::log(b / a);
    return s1 * f1 / (k + 1) * (std::pow(b / f1, k + 1) - std::pow(a / f1, k + 1));
}

void fft(std::vector<std::complex<double>>& data)
{
    const std::size_t n = data.size();
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(data[i], data[j]);
    }
    for (std::size_t length = 2; length <= n; length <<= 1) {
        const std::complex<double> root = std::polar(1.0, -2 * pi / static_cast<double>(length));
        for (std::size_t start = 0; start < n; start += length) {
            std::complex<double> w = 1;
            for (std::size_t k = 0; k < length / 2; ++k) {
                const auto even = data[start + k];
                const auto odd = data[start + k + length / 2] * w;
                data[start + k] = even + odd;
                data[start + k + length / 2] = even - odd;
                w *= root;
            }
        }
    }
}

}

Response closed_loop_response(const std::vector<double>& frequency, const std::vector<double>& magnitude)
{
    check_axis(frequency, magnitude.size(), "closed-loop response");
    std::vector<double> db;
    for (const double m : magnitude) {
        if (!(m > 0) || !std::isfinite(m))
            throw BadInput("closed-loop response: magnitudes must be positive and finite");
        db.push_back(20 * std::log10(m));
    }

    Response response;
    std::size_t peak = 0;
    for (std::size_t i = 1; i < db.size(); ++i)
        if (db[i] > db[peak])
            peak = i;
    response.peaking_db = std::max(0.0, db[peak]);
    response.peak_frequency = frequency[peak];

    for (std::size_t i = peak + 1; i < db.size(); ++i) {
        if (db[i] <= -3.0) {
            const double x0 = std::log(frequency[i - 1]);
            const double x1 = std::log(frequency[i]);
            const double share = (db[i - 1] + 3.0) / (db[i - 1] - db[i]);
            response.bandwidth = std::exp(x0 + share * (x1 - x0));
            return response;
        }
    }
    throw BadInput("closed-loop response never falls 3 dB within the frequencies given");
}

double integrated_jitter(const std::vector<double>& frequency, const std::vector<double>& ssb_dbc,
                         double carrier, double f_low, double f_high)
{
    check_axis(frequency, ssb_dbc.size(), "phase noise");
    for (const double level : ssb_dbc)
        if (!std::isfinite(level))
            throw BadInput("phase noise: every level must be a finite number of dBc/Hz");
    if (!(carrier > 0) || !(f_low > 0) || !(f_high > f_low))
        throw BadInput("phase noise: carrier and band must be positive, with the band's top above its bottom");
    if (f_low < frequency.front() * (1 - 1e-12) || f_high > frequency.back() * (1 + 1e-12))
        throw BadInput("phase noise: the spectrum does not cover the integration band");

    double variance = 0;
    for (std::size_t i = 0; i + 1 < frequency.size(); ++i) {
        const double a = std::max(f_low, frequency[i]);
        const double b = std::min(f_high, frequency[i + 1]);
        if (b <= a)
            continue;
        const double s1 = 2 * std::pow(10.0, ssb_dbc[i] / 10);
        const double s2 = 2 * std::pow(10.0, ssb_dbc[i + 1] / 10);
        variance += power_law_integral(frequency[i], s1, frequency[i + 1], s2, a, b);
    }
    return std::sqrt(variance) / (2 * pi * carrier);
}

double mean_period(const std::vector<double>& edges)
{
    if (edges.size() < 2)
        throw BadInput("a period needs at least two edges");
    const double n = static_cast<double>(edges.size());
    double mean_t = 0;
    for (std::size_t i = 0; i < edges.size(); ++i) {
        if (!std::isfinite(edges[i]) || (i > 0 && !(edges[i] > edges[i - 1])))
            throw BadInput("edge times must be finite and increasing");
        mean_t += edges[i];
    }
    mean_t /= n;
    const double mean_k = (n - 1) / 2;
    double covariance = 0;
    double spread = 0;
    for (std::size_t i = 0; i < edges.size(); ++i) {
        const double k = static_cast<double>(i) - mean_k;
        covariance += k * (edges[i] - mean_t);
        spread += k * k;
    }
    return covariance / spread;
}

Spectrum noise_spectrum(const std::vector<double>& samples, double rate, std::size_t segment)
{
    if (segment < 16 || (segment & (segment - 1)))
        throw BadInput("noise spectrum: the segment must be a power of two of at least 16");
    if (samples.size() < segment)
        throw BadInput("noise spectrum: fewer samples than one segment");
    if (!(rate > 0))
        throw BadInput("noise spectrum: the sample rate must be positive");
    for (const double x : samples)
        if (!std::isfinite(x))
            throw BadInput("noise spectrum: every sample must be finite");

    std::vector<double> window(segment);
    double power = 0;
    for (std::size_t i = 0; i < segment; ++i) {
        window[i] = 0.5 - 0.5 * std::cos(2 * pi * static_cast<double>(i) / static_cast<double>(segment));
        power += window[i] * window[i];
    }

    Spectrum spectrum;
    spectrum.resolution = rate / static_cast<double>(segment);
    spectrum.density.assign(segment / 2, 0.0);
    std::size_t count = 0;
    for (std::size_t start = 0; start + segment <= samples.size(); start += segment / 2) {
        double mean = 0;
        for (std::size_t i = 0; i < segment; ++i)
            mean += samples[start + i];
        mean /= static_cast<double>(segment);

        std::vector<std::complex<double>> data(segment);
        for (std::size_t i = 0; i < segment; ++i)
            data[i] = (samples[start + i] - mean) * window[i];
        fft(data);
        for (std::size_t k = 1; k < segment / 2; ++k)
            spectrum.density[k] += 2 * std::norm(data[k]) / (rate * power);
        ++count;
    }

    for (std::size_t k = 0; k < segment / 2; ++k) {
        spectrum.frequency.push_back(static_cast<double>(k) * spectrum.resolution);
        spectrum.density[k] /= static_cast<double>(count);
    }
    // the first bin holds only the removed mean
    spectrum.frequency.erase(spectrum.frequency.begin());
    spectrum.density.erase(spectrum.density.begin());
    return spectrum;
}

double edge_jitter(const std::vector<double>& edges, double rate, double f_low, double f_high, std::size_t segment)
{
    if (!(f_low > 0) || !(f_high > f_low) || !(rate > 0))
        throw BadInput("edge jitter: rate and band must be positive, with the band's top above its bottom");
    if (f_high > rate / 2)
        throw BadInput("edge jitter: the band reaches above half the edge rate");
    const double period = mean_period(edges);
    std::vector<double> error;
    for (std::size_t k = 0; k < edges.size(); ++k)
        error.push_back(edges[k] - edges[0] - static_cast<double>(k) * period);
    const Spectrum spectrum = noise_spectrum(error, rate, segment);
    if (f_low < 1.5 * spectrum.resolution)
        throw BadInput("edge jitter: the band starts within the first bins of the spectrum");

    // A tone spreads over three bins of the Hann window, so the bins are summed, each
    // weighted by its share of the band, in place of a power law between them.
    double variance = 0;
    for (std::size_t k = 0; k < spectrum.frequency.size(); ++k) {
        const double low = std::max(f_low, spectrum.frequency[k] - spectrum.resolution / 2);
        const double high = std::min(f_high, spectrum.frequency[k] + spectrum.resolution / 2);
        if (high > low)
            variance += spectrum.density[k] * (high - low);
    }
    return std::sqrt(variance);
}

}
