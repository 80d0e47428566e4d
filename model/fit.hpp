#pragma once

#include <array>
#include <istream>
#include <string>
#include <vector>

namespace rovic {

constexpr int band_count = 16;
constexpr int dac_codes = 1024;

struct Fit {
    std::string source;
    std::string corner;
    double vdd = 0;
    double fref = 0;
    double gro_step = 0;
    double gate_delay_ref = 0;
    double gate_delay_div = 0;
    double divider_delay = 0;
    std::array<int, 3> divider_counts{};
    std::vector<double> tuning_codes;
    std::array<std::vector<double>, band_count> tuning_bands;
    std::vector<double> rail;
    std::vector<double> vset;
    double regulator_pole = 0;
    double regulator_fall = 0;
    double ring_pn_1mhz_dbc = 0;
    double ring_flicker_corner = 0;
    double rail_noise = 0;
    double rail_flicker_corner = 0;
    double ref_floor_dbc = 0;
};

Fit parse_fit(std::istream& in, const std::string& source);
Fit read_fit(const std::string& path);

// divider mode from N: 0, 1, 2 for 12, 14, 16
int divider_mode(int n);

}
