#include "measure.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <fstream>
#include <sstream>

namespace rovic {

namespace {

constexpr double pi = 3.14159265358979323846;

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// ngspice names a source current either i(vdd) or vdd#branch
std::string branch_alias(const std::string& name)
{
    const std::string key = lower(name);
    if (key.size() > 3 && key.compare(0, 2, "i(") == 0 && key.back() == ')')
        return key.substr(2, key.size() - 3) + "#branch";
    const std::string suffix = "#branch";
    if (key.size() > suffix.size() && key.compare(key.size() - suffix.size(), suffix.size(), suffix) == 0)
        return "i(" + key.substr(0, key.size() - suffix.size()) + ")";
    return key;
}

std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> fields;
    std::istringstream stream(line);
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

double interpolate(double t0, double v0, double t1, double v1, double t)
{
    if (t1 == t0)
        return v0;
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
}

std::vector<double> solve(std::vector<std::vector<double>> a, std::vector<double> b)
{
    const std::size_t n = b.size();
    double scale = 0;
    for (std::size_t i = 0; i < n; ++i)
        scale = std::max(scale, std::fabs(a[i][i]));

    for (std::size_t col = 0; col < n; ++col) {
        std::size_t pivot = col;
        for (std::size_t row = col + 1; row < n; ++row)
            if (std::fabs(a[row][col]) > std::fabs(a[pivot][col]))
                pivot = row;
        if (std::fabs(a[pivot][col]) <= 1e-12 * scale)
            throw std::invalid_argument("the edge times do not determine the spur fit");
        std::swap(a[pivot], a[col]);
        std::swap(b[pivot], b[col]);

        for (std::size_t row = col + 1; row < n; ++row) {
            const double factor = a[row][col] / a[col][col];
            for (std::size_t k = col; k < n; ++k)
                a[row][k] -= factor * a[col][k];
            b[row] -= factor * b[col];
        }
    }

    std::vector<double> x(n);
    for (std::size_t i = n; i-- > 0;) {
        double sum = b[i];
        for (std::size_t k = i + 1; k < n; ++k)
            sum -= a[i][k] * x[k];
        x[i] = sum / a[i][i];
    }
    return x;
}

}

double parse_number(const std::string& text, const std::string& where)
{
    errno = 0;
    char* stop = nullptr;
    const double value = std::strtod(text.c_str(), &stop);
    // ngspice writes denormal values such as -1.7e-308, which strtod flags as an underflow
    const bool underflow = errno == ERANGE && std::fabs(value) < 1e-300;
    if (stop == text.c_str() || *stop != '\0' || (errno == ERANGE && !underflow) || !std::isfinite(value))
        throw BadInput(where + ": cannot read '" + text + "' as a number");
    return underflow ? 0.0 : value;
}

bool Waveform::has(const std::string& name) const
{
    const std::string key = lower(name);
    const std::string alias = branch_alias(name);
    for (const auto& column : names) {
        const std::string candidate = lower(column);
        if (candidate == key || candidate == alias)
            return true;
    }
    return false;
}

const std::vector<double>& Waveform::column(const std::string& name) const
{
    const std::string key = lower(name);
    const std::string alias = branch_alias(name);
    for (std::size_t i = 0; i < names.size(); ++i)
        if (lower(names[i]) == key)
            return columns[i];
    for (std::size_t i = 0; i < names.size(); ++i)
        if (lower(names[i]) == alias)
            return columns[i];
    throw BadInput(source + ": no column named '" + name + "'");
}

Waveform parse_waveform(std::istream& in, const std::string& source)
{
    Waveform wave;
    wave.source = source;
    std::string line;
    std::size_t line_number = 0;

    while (std::getline(in, line)) {
        ++line_number;
        std::replace(line.begin(), line.end(), '\r', ' ');
        const auto fields = split(line);
        if (fields.empty())
            continue;
        const std::string where = source + " line " + std::to_string(line_number);

        if (wave.names.empty()) {
            if (lower(fields[0]) != "time")
                throw BadInput(where + ": the header must start with 'time', found '" + fields[0] + "'");
            for (std::size_t i = 0; i < fields.size(); ++i)
                for (std::size_t j = 0; j < i; ++j)
                    if (lower(fields[i]) == lower(fields[j]))
                        throw BadInput(where + ": column '" + fields[i] + "' appears twice");
            wave.names = fields;
            wave.columns.assign(fields.size(), {});
            continue;
        }

        if (fields.size() != wave.names.size())
            throw BadInput(where + ": " + std::to_string(fields.size()) + " fields, the header has " +
                           std::to_string(wave.names.size()));
        for (std::size_t i = 0; i < fields.size(); ++i)
            wave.columns[i].push_back(parse_number(fields[i], where));

        // wrdata prints nine digits, so two close time points can print alike: keep the later one
        const auto& time = wave.columns[0];
        if (time.size() > 1 && time.back() < time[time.size() - 2])
            throw BadInput(where + ": time goes back");
        if (time.size() > 1 && time.back() == time[time.size() - 2])
            for (auto& column : wave.columns)
                column.erase(column.end() - 2);
    }

    if (wave.names.empty())
        throw BadInput(source + ": empty file, no header line");
    if (wave.rows() == 0)
        throw BadInput(source + ": header but no data rows");
    return wave;
}

Waveform read_waveform(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw BadInput(path + ": cannot open the waveform file");
    return parse_waveform(file, path);
}

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double threshold, Slope slope)
{
    std::vector<double> result;
    for (std::size_t i = 0; i + 1 < time.size() && i + 1 < value.size(); ++i) {
        const double a = value[i];
        const double b = value[i + 1];
        const bool hit = slope == Slope::rising ? (a < threshold && b >= threshold)
                                                : (a > threshold && b <= threshold);
        if (hit)
            result.push_back(time[i] + (threshold - a) / (b - a) * (time[i + 1] - time[i]));
    }
    return result;
}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double t)
{
    if (t <= time.front())
        return value.front();
    if (t >= time.back())
        return value.back();
    const auto upper = std::upper_bound(time.begin(), time.end(), t);
    const std::size_t i = static_cast<std::size_t>(upper - time.begin());
    return interpolate(time[i - 1], value[i - 1], time[i], value[i], t);
}

std::size_t count_in(const std::vector<double>& edges, double start, double stop)
{
    const auto first = std::lower_bound(edges.begin(), edges.end(), start);
    const auto last = std::lower_bound(edges.begin(), edges.end(), stop);
    return static_cast<std::size_t>(last - first);
}

std::vector<PhaseSample> phase_errors(const std::vector<double>& ref_edges,
                                      const std::vector<double>& div_edges, double ref_period,
                                      double step, double setpoint, double begin, double end)
{
    std::vector<PhaseSample> samples;
    const double reach = 0.5 * ref_period;

    for (const double ref : ref_edges) {
        PhaseSample sample;
        sample.ref_time = ref;

        const auto after = std::lower_bound(div_edges.begin(), div_edges.end(), ref);
        double best = 0;
        bool found = false;
        if (after != div_edges.end()) {
            best = *after;
            found = true;
        }
        if (after != div_edges.begin()) {
            const double before = *(after - 1);
            if (!found || ref - before < best - ref)
                best = before;
            found = true;
        }

        if (found && std::fabs(best - ref) <= reach) {
            sample.div_time = best;
            sample.error_steps = (best - ref) / step - setpoint;
            sample.pairing = Pairing::paired;
        } else if (ref - reach < begin || ref + reach > end) {
            sample.pairing = Pairing::truncated;
        }
        samples.push_back(sample);
    }
    return samples;
}

const PhaseSample* first_paired(const std::vector<PhaseSample>& samples)
{
    for (const auto& sample : samples)
        if (sample.pairing == Pairing::paired)
            return &sample;
    return nullptr;
}

Settling settle(const std::vector<PhaseSample>& samples, double window, std::size_t min_cycles)
{
    Settling result;
    bool excursion = false;
    std::size_t last_bad = 0;
    for (std::size_t i = 0; i < samples.size(); ++i) {
        const auto& sample = samples[i];
        if (sample.pairing == Pairing::truncated)
            continue;
        if (sample.pairing == Pairing::missing || std::fabs(sample.error_steps) > window) {
            excursion = true;
            last_bad = i;
        }
    }

    std::size_t index = excursion ? last_bad + 1 : 0;
    while (index < samples.size() && samples[index].pairing == Pairing::truncated)
        ++index;
    std::size_t left = 0;
    for (std::size_t i = index; i < samples.size(); ++i)
        if (samples[i].pairing == Pairing::paired)
            ++left;

    result.index = index;
    result.cycles_left = left;
    result.last_excursion_time = excursion ? samples[last_bad].ref_time : 0;
    if (index < samples.size() && left > 0 && left >= min_cycles) {
        result.settled = true;
        result.time = samples[index].ref_time;
    }
    return result;
}

double edge_midpoint(const std::vector<double>& edges, double t)
{
    const auto next = std::upper_bound(edges.begin(), edges.end(), t);
    if (next == edges.begin() || next == edges.end())
        throw std::invalid_argument("no oscillator edge on both sides of the reference edge");
    return 0.5 * (*(next - 1) + *next);
}

CycleCount count_cycles(const std::vector<double>& osc_edges, double ref_time, double ref_period,
                        int n, int periods, double end)
{
    CycleCount result;
    result.start = edge_midpoint(osc_edges, ref_time);
    result.stop = result.start + periods * ref_period;
    if (result.stop > end) {
        std::ostringstream why;
        why << "the run ends " << (result.stop - end) * 1e9 << " ns before " << periods
            << " reference periods after the settled edge";
        throw std::invalid_argument(why.str());
    }
    result.count = static_cast<long>(count_in(osc_edges, result.start, result.stop));
    result.expected = static_cast<long>(periods) * n;
    result.error = std::labs(result.count - result.expected);
    return result;
}

std::vector<unsigned> sample_codes(const std::vector<double>& time,
                                   const std::vector<const std::vector<double>*>& bits,
                                   const std::vector<double>& ref_edges, double threshold,
                                   double guard)
{
    std::vector<unsigned> codes;
    for (const double ref : ref_edges) {
        unsigned code = 0;
        for (std::size_t bit = 0; bit < bits.size(); ++bit)
            if (value_at(time, *bits[bit], ref - guard) > threshold)
                code |= 1u << bit;
        codes.push_back(code);
    }
    return codes;
}

CodeChange first_code_change(const std::vector<double>& time,
                             const std::vector<const std::vector<double>*>& bits,
                             const std::vector<double>& ref_edges,
                             const std::vector<unsigned>& codes, double threshold, double guard)
{
    CodeChange change;
    for (std::size_t k = 1; k < codes.size() && k < ref_edges.size(); ++k) {
        if (codes[k] == codes[k - 1])
            continue;

        const double from = ref_edges[k - 1] - guard;
        const double to = ref_edges[k] - guard;
        double earliest = to;
        for (std::size_t bit = 0; bit < bits.size(); ++bit) {
            if (((codes[k] ^ codes[k - 1]) >> bit & 1u) == 0)
                continue;
            for (const Slope slope : {Slope::rising, Slope::falling})
                for (const double t : crossings(time, *bits[bit], threshold, slope))
                    if (t > from && t <= to)
                        earliest = std::min(earliest, t);
        }

        change.found = true;
        change.ref_index = k;
        change.time = earliest;
        change.before = codes[k - 1];
        change.after = codes[k];
        break;
    }
    return change;
}

double mean_frequency(const std::vector<double>& edges, double start, double stop)
{
    const auto first = std::lower_bound(edges.begin(), edges.end(), start);
    const auto last = std::upper_bound(edges.begin(), edges.end(), stop);
    if (last - first < 2)
        throw std::invalid_argument("fewer than two oscillator edges in a reference cycle");
    return static_cast<double>(last - first - 1) / (*(last - 1) - *first);
}

Correction correction_sign(const std::vector<double>& osc_edges,
                           const std::vector<double>& ref_edges, double ref_period,
                           double change_time, double initial_error)
{
    Correction result;
    const auto after = std::upper_bound(ref_edges.begin(), ref_edges.end(), change_time);
    if (after == ref_edges.end())
        throw std::invalid_argument("no reference edge after the first code change");
    const double before_end = after == ref_edges.begin() ? change_time : *(after - 1);

    result.before_start = before_end - ref_period;
    result.after_start = *after + ref_period;
    result.f_before = mean_frequency(osc_edges, result.before_start, before_end);
    result.f_after = mean_frequency(osc_edges, result.after_start, result.after_start + ref_period);

    // a change below 1 ppm is edge interpolation noise, not a correction
    const double change = result.f_after - result.f_before;
    if (initial_error == 0 || std::fabs(change) <= 1e-6 * std::max(result.f_before, result.f_after))
        result.sign = 0;
    else
        result.sign = (change > 0) == (initial_error > 0) ? 1 : -1;
    return result;
}

double spur_dbc(double f_osc, double tie_amplitude)
{
    const double sideband = pi * f_osc * tie_amplitude;
    if (!(sideband > 1e-15))
        return -300;
    return 20 * std::log10(sideband);
}

double SpurFit::dbc(std::size_t harmonic) const
{
    return spur_dbc(f_osc, tie_amplitude.at(harmonic - 1));
}

std::size_t SpurFit::largest_harmonic() const
{
    std::size_t best = 0;
    for (std::size_t h = 2; h <= tie_amplitude.size(); ++h)
        if (best == 0 || tie_amplitude[h - 1] > tie_amplitude[best - 1])
            best = h;
    return best;
}

SpurFit reference_spur(const std::vector<double>& osc_edges, double start, double ref_period,
                       int periods, int harmonics)
{
    const double stop = start + periods * ref_period;
    const auto first = std::lower_bound(osc_edges.begin(), osc_edges.end(), start);
    const auto last = std::lower_bound(osc_edges.begin(), osc_edges.end(), stop);
    const std::vector<double> edges(first, last);
    const std::size_t unknowns = 2 + 2 * static_cast<std::size_t>(harmonics);
    if (edges.size() < 2 * unknowns)
        throw std::invalid_argument("too few oscillator edges for the spur fit");

    // Fit the line and the harmonics together. A ramp and a sine over whole periods
    // are not orthogonal, so a line fitted first would take part of the spur.
    const double omega = 2 * pi / ref_period;
    const double centre = 0.5 * (edges.size() - 1);
    const double span = static_cast<double>(edges.size());
    std::vector<std::vector<double>> normal(unknowns, std::vector<double>(unknowns, 0));
    std::vector<double> rhs(unknowns, 0);
    std::vector<double> row(unknowns);

    for (std::size_t k = 0; k < edges.size(); ++k) {
        row[0] = 1;
        row[1] = (k - centre) / span;
        const double phase = omega * (edges[k] - start);
        for (int h = 1; h <= harmonics; ++h) {
            row[2 * h] = std::cos(h * phase);
            row[2 * h + 1] = std::sin(h * phase);
        }
        const double y = (edges[k] - edges.front()) * 1e12;
        for (std::size_t i = 0; i < unknowns; ++i) {
            rhs[i] += row[i] * y;
            for (std::size_t j = 0; j < unknowns; ++j)
                normal[i][j] += row[i] * row[j];
        }
    }

    const auto x = solve(normal, rhs);
    SpurFit fit;
    fit.edges = edges.size();
    fit.f_osc = 1e12 * span / x[1];
    for (int h = 1; h <= harmonics; ++h)
        fit.tie_amplitude.push_back(1e-12 * std::hypot(x[2 * h], x[2 * h + 1]));
    return fit;
}

double SpurTones::worst_dbc() const
{
    return std::max(reference_dbc, half_dbc);
}

SpurTones spur_tones(const std::vector<double>& osc_edges, double start, double ref_period, int periods)
{
    if (periods < 2 || periods % 2 != 0)
        throw std::invalid_argument("the spur needs an even number of reference periods, got " + std::to_string(periods));

    // base period of two reference periods: harmonic 1 is fref/2 and harmonic 2 is fref
    const auto fit = reference_spur(osc_edges, start, 2 * ref_period, periods / 2, 8);
    SpurTones tones;
    tones.f_osc = fit.f_osc;
    tones.half_dbc = fit.dbc(1);
    tones.reference_dbc = fit.dbc(2);
    return tones;
}

double SpurWindows::worst_dbc() const
{
    return std::max(reference_worst_dbc, half_worst_dbc);
}

SpurWindows spur_windows(const std::vector<double>& osc_edges, double start, double ref_period, int periods,
                         int windows)
{
    if (windows < 1)
        throw std::invalid_argument("the spur needs at least one window, got " + std::to_string(windows));
    const double stop = start + static_cast<double>(windows) * periods * ref_period;
    if (osc_edges.empty() || start < osc_edges.front() || stop > osc_edges.back())
        throw std::invalid_argument("the spur windows are not inside the oscillator edges");

    const auto power = [](double dbc) { return std::pow(10.0, dbc / 10); };
    SpurWindows result;
    result.windows = windows;
    double reference_sum = 0;
    double half_sum = 0;
    for (int w = 0; w < windows; ++w) {
        const auto tones = spur_tones(osc_edges, start + static_cast<double>(w) * periods * ref_period, ref_period,
                                      periods);
        if (w == 0 || tones.reference_dbc > result.reference_worst_dbc)
            result.reference_worst_dbc = tones.reference_dbc;
        if (w == 0 || tones.half_dbc > result.half_worst_dbc)
            result.half_worst_dbc = tones.half_dbc;
        reference_sum += power(tones.reference_dbc);
        half_sum += power(tones.half_dbc);
    }
    result.reference_mean_dbc = 10 * std::log10(reference_sum / windows);
    result.half_mean_dbc = 10 * std::log10(half_sum / windows);
    return result;
}

double IdealClock::value(double t) const
{
    // square wave through RC in its periodic steady state, crossing vdd/2 on first_edge
    const double period = 1 / frequency;
    const double decay = std::exp(-0.5 * period / tau);
    const double low = vdd * decay / (1 + decay);
    const double high = vdd / (1 + decay);
    const double rise_start = first_edge - tau * std::log(2 / (1 + decay));
    const double u = t - rise_start - period * std::floor((t - rise_start) / period);
    if (u < 0.5 * period)
        return vdd - (vdd - low) * std::exp(-u / tau);
    return high * std::exp(-(u - 0.5 * period) / tau);
}

double rising_slope(const std::vector<double>& time, const std::vector<double>& value, double threshold,
                    double start, double stop)
{
    std::vector<double> slopes;
    for (std::size_t i = 0; i + 1 < time.size() && i + 1 < value.size(); ++i)
        if (time[i] >= start && time[i + 1] <= stop && value[i] < threshold && value[i + 1] >= threshold &&
            time[i + 1] > time[i])
            slopes.push_back((value[i + 1] - value[i]) / (time[i + 1] - time[i]));
    if (slopes.empty())
        throw std::invalid_argument("no rising crossing inside the window for the edge slope");
    std::nth_element(slopes.begin(), slopes.begin() + slopes.size() / 2, slopes.end());
    return slopes[slopes.size() / 2];
}

SpurTones spur_floor(const std::vector<double>& time, const IdealClock& clock, double start,
                     double ref_period, int periods)
{
    if (!(clock.frequency > 0) || !(clock.tau > 0) || !(clock.vdd > 0))
        throw std::invalid_argument("the ideal clock needs a positive frequency, edge and supply");

    // the ideal clock is sampled at the run's own time points, one period either side of the window
    const double margin = 1 / clock.frequency;
    const double stop = start + periods * ref_period;
    if (time.empty() || start - margin < time.front() || stop + margin > time.back())
        throw std::invalid_argument("the floor window is not inside the run");
    std::vector<double> window;
    std::vector<double> ideal;
    for (const double t : time) {
        if (t < start - margin || t > stop + margin)
            continue;
        window.push_back(t);
        ideal.push_back(clock.value(t));
    }
    const auto edges = crossings(window, ideal, 0.5 * clock.vdd, Slope::rising);
    return spur_tones(edges, start, ref_period, periods);
}

double largest_step(const std::vector<double>& time, double start, double stop)
{
    if (!(stop > start) || start < time.front() || stop > time.back())
        throw BadInput("the step window is not inside the run");
    const auto first = std::upper_bound(time.begin(), time.end(), start);
    const auto last = std::lower_bound(time.begin(), time.end(), stop);
    double largest = 0;
    for (auto point = first; point <= last; ++point)
        largest = std::max(largest, *point - *(point - 1));
    return largest;
}

double peak_to_peak(const std::vector<double>& time, const std::vector<double>& value, double start, double stop)
{
    if (!(stop > start) || start < time.front() || stop > time.back())
        throw BadInput("the supply window is not inside the run");
    double lowest = value_at(time, value, start);
    double highest = lowest;
    for (std::size_t i = 0; i < time.size() && i < value.size(); ++i)
        if (time[i] > start && time[i] < stop) {
            lowest = std::min(lowest, value[i]);
            highest = std::max(highest, value[i]);
        }
    const double last = value_at(time, value, stop);
    return std::max(highest, last) - std::min(lowest, last);
}

FlagRise flag_rise(const std::vector<double>& time, const std::vector<double>& value, double threshold)
{
    FlagRise result;
    const auto rises = crossings(time, value, threshold, Slope::rising);
    const auto falls = crossings(time, value, threshold, Slope::falling);
    result.rises = rises.size() + (value.front() >= threshold ? 1 : 0);
    if (value.back() < threshold)
        return result;

    // held to the end: the last rise with no fall after it, or high throughout
    result.held = true;
    result.time = rises.empty() ? time.front() : rises.back();
    if (!falls.empty() && falls.back() > result.time)
        result.held = false;
    return result;
}

void check_start(double measured, double expected, double tolerance)
{
    if (!(std::fabs(measured - expected) <= tolerance)) {
        std::ostringstream why;
        why << "the start error is " << measured << " raw steps, not " << expected << " within " << tolerance;
        throw BadInput(why.str());
    }
}

double mean_power_mw(const std::vector<double>& time, const std::vector<double>& current,
                     double vdd, double start, double stop)
{
    if (!(stop > start) || start < time.front() || stop > time.back())
        throw std::invalid_argument("the power window is not inside the run");

    double energy = 0;
    double t0 = start;
    double i0 = value_at(time, current, start);
    auto next = std::upper_bound(time.begin(), time.end(), start);
    for (; next != time.end() && *next < stop; ++next) {
        const double i1 = current[static_cast<std::size_t>(next - time.begin())];
        energy += 0.5 * (i0 + i1) * (*next - t0);
        t0 = *next;
        i0 = i1;
    }
    energy += 0.5 * (i0 + value_at(time, current, stop)) * (stop - t0);

    return -energy * vdd / (stop - start) * 1e3;
}

}
