#include "oscillator.hpp"
#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <map>
#include <sstream>

namespace rovic {

namespace {

constexpr double pi_value = 3.14159265358979323846;

std::vector<double> window(const std::vector<double>& edges, double start, double stop)
{
    if (!(stop > start))
        throw BadInput("the measurement window is empty");
    for (std::size_t i = 1; i < edges.size(); ++i)
        if (!(edges[i] > edges[i - 1]))
            throw BadInput("edge times do not increase");
    const auto first = std::lower_bound(edges.begin(), edges.end(), start);
    const auto last = std::upper_bound(edges.begin(), edges.end(), stop);
    return {first, last};
}

void check_samples(const std::vector<double>& time, const std::vector<double>& value, double start, double stop)
{
    if (time.size() != value.size() || time.size() < 2)
        throw BadInput("a waveform needs matching time and value columns of two rows or more");
    if (!(stop > start) || start < time.front() || stop > time.back())
        throw BadInput("the window lies outside the waveform");
}

}

double edge_frequency(const std::vector<double>& edges, double start, double stop)
{
    const auto inside = window(edges, start, stop);
    if (inside.size() < 3)
        throw BadInput("fewer than three edges in the window");
    return static_cast<double>(inside.size() - 1) / (inside.back() - inside.front());
}

double tie_peak_to_peak(const std::vector<double>& edges, double start, double stop, double modulation)
{
    const auto inside = window(edges, start, stop);
    const std::size_t count = inside.size();
    if (count < 8)
        throw BadInput("fewer than eight edges in the window");
    if (modulation < 0 || !std::isfinite(modulation))
        throw BadInput("the modulation frequency must not be negative");

    // least squares on 1, k, and the tone's sine and cosine
    const std::size_t terms = modulation > 0 ? 4 : 2;
    const double middle = 0.5 * (count - 1);
    auto basis = [&](std::size_t k, std::size_t term) {
        const double t = inside[k] - inside[0];
        switch (term) {
        case 0: return 1.0;
        case 1: return (k - middle) / middle;
        case 2: return std::sin(2 * pi_value * modulation * t);
        default: return std::cos(2 * pi_value * modulation * t);
        }
    };
    double normal[4][5] = {};
    for (std::size_t k = 0; k < count; ++k)
        for (std::size_t row = 0; row < terms; ++row) {
            for (std::size_t col = 0; col < terms; ++col)
                normal[row][col] += basis(k, row) * basis(k, col);
            normal[row][4] += basis(k, row) * (inside[k] - inside[0]);
        }
    for (std::size_t pivot = 0; pivot < terms; ++pivot) {
        std::size_t best = pivot;
        for (std::size_t row = pivot + 1; row < terms; ++row)
            if (std::fabs(normal[row][pivot]) > std::fabs(normal[best][pivot]))
                best = row;
        if (std::fabs(normal[best][pivot]) < 1e-12 * count)
            throw BadInput("the window is too short for the modulation frequency");
        std::swap(normal[pivot], normal[best]);
        for (std::size_t row = 0; row < terms; ++row) {
            if (row == pivot)
                continue;
            const double factor = normal[row][pivot] / normal[pivot][pivot];
            for (std::size_t col = pivot; col < 5; ++col)
                normal[row][col] -= factor * normal[pivot][col];
        }
    }
    const double offset = normal[0][4] / normal[0][0];
    const double slope = normal[1][4] / normal[1][1];

    double low = std::numeric_limits<double>::infinity();
    double high = -low;
    for (std::size_t k = 0; k < count; ++k) {
        const double error = inside[k] - inside[0] - offset - slope * basis(k, 1);
        low = std::min(low, error);
        high = std::max(high, error);
    }
    return high - low;
}

double mean_value(const std::vector<double>& time, const std::vector<double>& value, double start, double stop)
{
    check_samples(time, value, start, stop);
    double area = 0;
    double t0 = start;
    double v0 = value_at(time, value, start);
    for (std::size_t i = 0; i < time.size(); ++i)
        if (time[i] > start && time[i] < stop) {
            area += 0.5 * (v0 + value[i]) * (time[i] - t0);
            t0 = time[i];
            v0 = value[i];
        }
    area += 0.5 * (v0 + value_at(time, value, stop)) * (stop - t0);
    return area / (stop - start);
}

double duty_cycle(const std::vector<double>& rising, const std::vector<double>& falling, double start, double stop)
{
    const auto up = window(rising, start, stop);
    const auto down = window(falling, start, stop);
    if (up.size() < 3)
        throw BadInput("fewer than two whole cycles in the window");
    double high = 0;
    for (std::size_t k = 0; k + 1 < up.size(); ++k) {
        const auto fall = std::upper_bound(down.begin(), down.end(), up[k]);
        if (fall == down.end() || *fall >= up[k + 1])
            throw BadInput("a cycle has no falling edge");
        high += *fall - up[k];
    }
    return high / (up.back() - up.front());
}

DelaySpread delay_spread(const std::vector<double>& from, const std::vector<double>& to, double start, double stop)
{
    const auto inside = window(from, start, stop);
    window(to, start, stop);
    if (inside.size() < 2)
        throw BadInput("fewer than two edges in the window");
    double low = std::numeric_limits<double>::infinity();
    double high = -low;
    double sum = 0;
    std::size_t paired = 0;
    for (const double edge : inside) {
        const auto next = std::upper_bound(to.begin(), to.end(), edge);
        if (next == to.end())
            continue;
        const double delay = *next - edge;
        low = std::min(low, delay);
        high = std::max(high, delay);
        sum += delay;
        ++paired;
    }

    // only the last edge may lose its partner to the end of the waveform
    if (paired + 1 < inside.size() || paired < 2)
        throw BadInput("edges have no following edge to pair with");
    return {sum / paired, high - low};
}

double tone_amplitude(const std::vector<double>& time, const std::vector<double>& value, double frequency,
                      double start, double stop)
{
    check_samples(time, value, start, stop);
    if (!(frequency > 0) || frequency * (stop - start) < 1)
        throw BadInput("the window must hold at least one period of the tone");

    // samples are weighted by their time step, because the simulator's steps are uneven
    double normal[3][4] = {};
    for (std::size_t i = 1; i < time.size(); ++i) {
        if (time[i] <= start || time[i - 1] >= stop)
            continue;
        const double t = 0.5 * (time[i] + time[i - 1]);
        const double weight = time[i] - time[i - 1];
        const double basis[3] = {1.0, std::sin(2 * pi_value * frequency * t), std::cos(2 * pi_value * frequency * t)};
        const double sample = 0.5 * (value[i] + value[i - 1]);
        for (int row = 0; row < 3; ++row) {
            for (int col = 0; col < 3; ++col)
                normal[row][col] += weight * basis[row] * basis[col];
            normal[row][3] += weight * basis[row] * sample;
        }
    }
    for (int pivot = 0; pivot < 3; ++pivot) {
        if (std::fabs(normal[pivot][pivot]) < 1e-30)
            throw BadInput("too few samples for the tone");
        for (int row = 0; row < 3; ++row) {
            if (row == pivot)
                continue;
            const double factor = normal[row][pivot] / normal[pivot][pivot];
            for (int col = pivot; col < 4; ++col)
                normal[row][col] -= factor * normal[pivot][col];
        }
    }
    return std::hypot(normal[1][3] / normal[1][1], normal[2][3] / normal[2][2]);
}

std::vector<TuningPoint> parse_curves(std::istream& in, const std::string& source)
{
    std::vector<TuningPoint> points;
    std::string line;
    std::size_t number = 0;
    bool header = false;
    while (std::getline(in, line)) {
        ++number;
        line.erase(std::remove(line.begin(), line.end(), '\r'), line.end());
        if (line.empty())
            continue;
        const std::string where = source + " line " + std::to_string(number);
        std::vector<std::string> fields;
        std::stringstream stream(line);
        std::string field;
        while (std::getline(stream, field, ','))
            fields.push_back(field);
        if (!header) {
            if (fields.size() < 3 || fields[0] != "band" || fields[1] != "code" || fields[2] != "frequency_hz")
                throw BadInput(where + ": the header must start with band,code,frequency_hz");
            header = true;
            continue;
        }
        if (fields.size() < 3)
            throw BadInput(where + ": fewer than three fields");

        TuningPoint point;
        try {
            std::size_t used = 0;
            point.band = std::stoi(fields[0], &used);
            if (used != fields[0].size())
                throw BadInput("");
            point.code = std::stoi(fields[1], &used);
            if (used != fields[1].size())
                throw BadInput("");
            point.frequency = std::stod(fields[2], &used);
            if (used != fields[2].size())
                throw BadInput("");
        } catch (const std::exception&) {
            throw BadInput(where + ": cannot read '" + line + "'");
        }
        if (!(point.frequency > 0) || !std::isfinite(point.frequency) || point.band < 0 || point.code < 0)
            throw BadInput(where + ": band, code and frequency must be positive");
        points.push_back(point);
    }
    if (!header)
        throw BadInput(source + ": no header");
    return points;
}

std::vector<TuningPoint> read_curves(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw BadInput(path + ": cannot open the tuning curves");
    return parse_curves(file, path);
}

BandOverlap band_overlap(const std::vector<TuningPoint>& points)
{
    std::map<int, std::pair<double, double>> span;
    std::map<int, std::size_t> count;
    for (const auto& point : points) {
        auto found = span.find(point.band);
        if (found == span.end())
            span[point.band] = {point.frequency, point.frequency};
        else
            found->second = {std::min(found->second.first, point.frequency),
                             std::max(found->second.second, point.frequency)};
        ++count[point.band];
    }
    if (span.size() < 2)
        throw BadInput("tuning curves of at least two bands are needed");
    for (const auto& [band, points_in_band] : count)
        if (points_in_band < 2)
            throw BadInput("band " + std::to_string(band) + " has fewer than two codes");

    BandOverlap result;
    result.smallest = std::numeric_limits<double>::infinity();
    for (auto it = span.begin(); std::next(it) != span.end(); ++it) {
        const auto next = std::next(it);
        if (next->first != it->first + 1)
            throw BadInput("band " + std::to_string(it->first + 1) + " is missing");
        const double overlap = std::min(it->second.second, next->second.second) -
                               std::max(it->second.first, next->second.first);
        if (overlap < result.smallest) {
            result.smallest = overlap;
            result.band = it->first;
        }
    }
    return result;
}

}
