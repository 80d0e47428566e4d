#include "fit.hpp"
#include "measure.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

namespace rovic {

namespace {

struct Line {
    int number = 0;
    std::vector<std::string> values;
};

double to_number(const std::string& text, const std::string& where)
{
    errno = 0;
    char* stop = nullptr;
    const double value = std::strtod(text.c_str(), &stop);
    if (text.empty() || stop == text.c_str() || *stop != '\0' || errno == ERANGE || !std::isfinite(value))
        throw BadInput(where + ": '" + text + "' is not a number");
    return value;
}

std::string band_key(int band)
{
    return "tuning_band_" + std::to_string(band);
}

class Reader {
public:
    Reader(std::map<std::string, Line> lines, std::string source)
        : lines_(std::move(lines)), source_(std::move(source)) {}

    const Line& line(const std::string& key, std::size_t count)
    {
        const auto found = lines_.find(key);
        if (found == lines_.end())
            throw BadInput(source_ + ": missing key " + key);
        if (count && found->second.values.size() != count)
            throw BadInput(where(key) + " needs " + std::to_string(count) + " values, has " +
                           std::to_string(found->second.values.size()));
        return found->second;
    }

    std::vector<double> values(const std::string& key, std::size_t count)
    {
        const Line& found = line(key, count);
        std::vector<double> result;
        for (const auto& text : found.values)
            result.push_back(to_number(text, where(key)));
        return result;
    }

    double value(const std::string& key) { return values(key, 1)[0]; }

    std::string where(const std::string& key) const
    {
        return source_ + ":" + std::to_string(lines_.at(key).number) + ": " + key;
    }

private:
    std::map<std::string, Line> lines_;
    std::string source_;
};

void require(bool ok, const std::string& source, const std::string& why)
{
    if (!ok)
        throw BadInput(source + ": " + why);
}

bool increasing(const std::vector<double>& values)
{
    for (std::size_t i = 1; i < values.size(); ++i)
        if (!(values[i] > values[i - 1]))
            return false;
    return true;
}

}

Fit parse_fit(std::istream& in, const std::string& source)
{
    // keys and their value counts; 0 means as many as tuning_codes
    std::map<std::string, std::size_t> known = {
        {"corner", 1}, {"vdd_v", 1}, {"fref_hz", 1}, {"gro_step_s", 1}, {"gate_delay_s", 2},
        {"divider_delay_s", 1}, {"divider_counts", 3}, {"tuning_codes", 0}, {"rail_v", 0},
        {"dac_vset_v", dac_codes}, {"regulator_pole_hz", 1}, {"regulator_fall_v_per_s", 1},
        {"ring_pn_dbc_hz_at_1mhz", 1}, {"ring_flicker_corner_hz", 1}, {"rail_noise_v_rthz", 1},
        {"rail_flicker_corner_hz", 1}, {"ref_floor_dbc_hz", 1}};
    for (int band = 0; band < band_count; ++band)
        known[band_key(band)] = 0;

    std::map<std::string, Line> lines;
    std::string text;
    int number = 0;
    while (std::getline(in, text)) {
        ++number;
        const auto hash = text.find('#');
        if (hash != std::string::npos)
            text.erase(hash);

        std::istringstream fields(text);
        std::string key;
        if (!(fields >> key))
            continue;
        const std::string where = source + ":" + std::to_string(number);
        std::string equals;
        if (!(fields >> equals) || equals != "=")
            throw BadInput(where + ": expected 'key = value ...'");
        if (!known.count(key))
            throw BadInput(where + ": unknown key " + key);
        if (lines.count(key))
            throw BadInput(where + ": " + key + " given twice");

        Line line;
        line.number = number;
        std::string value;
        while (fields >> value)
            line.values.push_back(value);
        if (line.values.empty())
            throw BadInput(where + ": " + key + " has no value");
        lines[key] = line;
    }

    Reader reader(lines, source);
    Fit fit;
    fit.source = source;
    fit.corner = reader.line("corner", 1).values[0];
    fit.vdd = reader.value("vdd_v");
    fit.fref = reader.value("fref_hz");
    fit.gro_step = reader.value("gro_step_s");
    const auto gate = reader.values("gate_delay_s", 2);
    fit.gate_delay_ref = gate[0];
    fit.gate_delay_div = gate[1];
    fit.divider_delay = reader.value("divider_delay_s");

    const auto counts = reader.values("divider_counts", 3);
    for (int mode = 0; mode < 3; ++mode) {
        if (counts[mode] != std::floor(counts[mode]) || counts[mode] < 2 || counts[mode] > 64)
            throw BadInput(reader.where("divider_counts") + ": counts must be whole numbers from 2 to 64");
        fit.divider_counts[mode] = static_cast<int>(counts[mode]);
    }

    fit.tuning_codes = reader.values("tuning_codes", 0);
    const std::size_t points = fit.tuning_codes.size();
    require(points >= 3, source, "tuning_codes needs at least 3 codes");
    require(increasing(fit.tuning_codes), source, "tuning_codes must increase");
    for (const double code : fit.tuning_codes)
        require(code == std::floor(code) && code >= 0 && code < dac_codes, source,
                "tuning_codes must be whole codes from 0 to 1023");
    for (int band = 0; band < band_count; ++band) {
        fit.tuning_bands[band] = reader.values(band_key(band), points);
        for (const double f : fit.tuning_bands[band])
            require(f > 0, source, band_key(band) + " needs positive frequencies");
    }
    fit.rail = reader.values("rail_v", points);
    require(increasing(fit.rail), source, "rail_v must rise with the code");
    fit.vset = reader.values("dac_vset_v", dac_codes);

    fit.regulator_pole = reader.value("regulator_pole_hz");
    fit.regulator_fall = reader.value("regulator_fall_v_per_s");
    fit.ring_pn_1mhz_dbc = reader.value("ring_pn_dbc_hz_at_1mhz");
    fit.ring_flicker_corner = reader.value("ring_flicker_corner_hz");
    fit.rail_noise = reader.value("rail_noise_v_rthz");
    fit.rail_flicker_corner = reader.value("rail_flicker_corner_hz");
    fit.ref_floor_dbc = reader.value("ref_floor_dbc_hz");

    // ranges
    require(fit.vdd > 0 && fit.fref > 0 && fit.gro_step > 0, source, "vdd_v, fref_hz and gro_step_s must be positive");
    require(gate[0] >= 0 && gate[1] >= 0 && fit.divider_delay >= 0, source, "delays must not be negative");
    require(fit.regulator_pole > 0 && fit.regulator_fall > 0, source, "regulator_pole_hz and regulator_fall_v_per_s must be positive");
    require(fit.ring_flicker_corner >= 0 && fit.rail_noise >= 0 && fit.rail_flicker_corner >= 0, source,
            "noise densities and corners must not be negative");
    require(fit.ring_pn_1mhz_dbc < 0 && fit.ref_floor_dbc < 0, source, "phase noise levels must be below 0 dBc/Hz");
    return fit;
}

Fit read_fit(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw BadInput(path + ": cannot open the fit file");
    return parse_fit(file, path);
}

int divider_mode(int n)
{
    switch (n) {
    case 12: return 0;
    case 14: return 1;
    case 16: return 2;
    default: throw BadInput("N must be 12, 14 or 16, got " + std::to_string(n));
    }
}

}
