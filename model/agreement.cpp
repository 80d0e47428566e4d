#include "agreement.hpp"
#include "measure.hpp"

#include <cmath>
#include <fstream>
#include <sstream>

namespace rovic {

namespace {

std::vector<std::string> fields(const std::string& line)
{
    std::vector<std::string> parts;
    std::istringstream stream(line);
    std::string part;
    while (std::getline(stream, part, ','))
        parts.push_back(part);
    if (!line.empty() && line.back() == ',')
        parts.push_back("");
    return parts;
}

double value(const std::string& text, const std::string& where, bool allow_nan)
{
    if (allow_nan && text == "nan")
        return std::nan("");
    return parse_number(text, where);
}

std::string trimmed(std::string line)
{
    while (!line.empty() && (line.back() == '\r' || line.back() == ' '))
        line.pop_back();
    return line;
}

}

StepResponse parse_model_step(std::istream& in, const std::string& source)
{
    StepResponse response;
    response.source = source;
    std::string line;
    long number = 0;
    bool header = false;
    while (std::getline(in, line)) {
        ++number;
        line = trimmed(line);
        if (line.empty() || line[0] == '#')
            continue;
        const std::string where = source + ":" + std::to_string(number);
        if (!header) {
            if (line != "cycle,ref_time_s,error_steps")
                throw BadInput(where + ": expected the header cycle,ref_time_s,error_steps");
            header = true;
            continue;
        }
        const auto parts = fields(line);
        if (parts.size() != 3)
            throw BadInput(where + ": expected 3 values, got " + std::to_string(parts.size()));
        if (value(parts[0], where, false) != static_cast<double>(response.time.size()))
            throw BadInput(where + ": cycles are not numbered in order from 0");
        response.time.push_back(value(parts[1], where, false));
        response.error_steps.push_back(value(parts[2], where, false));
    }
    if (!header)
        throw BadInput(source + ": no header line");
    if (response.time.empty())
        throw BadInput(source + ": no cycle");
    return response;
}

StepResponse parse_lock_trace(std::istream& in, const std::string& source)
{
    StepResponse response;
    response.source = source;
    std::string line;
    long number = 0;
    bool header = false;
    long unpaired_inside = 0;
    long unpaired_line = 0;
    while (std::getline(in, line)) {
        ++number;
        line = trimmed(line);
        if (line.empty())
            continue;
        const std::string where = source + ":" + std::to_string(number);
        if (!header) {
            if (line != "time_ns,error_steps,code")
                throw BadInput(where + ": expected the header time_ns,error_steps,code");
            header = true;
            continue;
        }
        const auto parts = fields(line);
        if (parts.size() != 3)
            throw BadInput(where + ": expected 3 values, got " + std::to_string(parts.size()));
        const double time = value(parts[0], where, false) * 1e-9;
        const double error = value(parts[1], where, true);
        value(parts[2], where, true);
        if (std::isnan(error)) {
            if (!response.time.empty() && unpaired_inside++ == 0)
                unpaired_line = number;
            continue;
        }
        if (unpaired_inside > 0)
            throw BadInput(source + ":" + std::to_string(unpaired_line) + ": a cycle with no paired div edge "
                           "lies inside the response");
        response.time.push_back(time);
        response.error_steps.push_back(error);
    }
    if (!header)
        throw BadInput(source + ": no header line");
    if (response.time.empty())
        throw BadInput(source + ": no paired cycle");
    return response;
}

StepResponse read_model_step(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw BadInput(path + ": cannot open");
    return parse_model_step(file, path);
}

StepResponse read_lock_trace(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw BadInput(path + ": cannot open");
    return parse_lock_trace(file, path);
}

Agreement compare_steps(const StepResponse& model, const StepResponse& transistors, double start_steps,
                        double ref_period)
{
    if (!(start_steps > 0) || !(ref_period > 0))
        throw BadInput("the start error and the reference period must be positive");
    if (model.error_steps.size() != transistors.error_steps.size())
        throw BadInput(model.source + " holds " + std::to_string(model.error_steps.size()) + " cycles and " +
                       transistors.source + " " + std::to_string(transistors.error_steps.size()));
    if (model.error_steps.size() < 2)
        throw BadInput("at least two cycles are needed");

    // each response must be one sample a reference cycle, with none skipped
    for (const StepResponse* response : {&model, &transistors}) {
        for (std::size_t k = 1; k < response->time.size(); ++k) {
            const double spacing = (response->time[k] - response->time[k - 1]) / ref_period;
            if (std::fabs(spacing - 1) > 0.1)
                throw BadInput(response->source + ": cycle " + std::to_string(k) + " lies " +
                               std::to_string(spacing) + " reference periods after the one before");
        }
    }

    Agreement agreement;
    agreement.cycles = model.error_steps.size();
    for (std::size_t k = 0; k < agreement.cycles; ++k) {
        const double gap = std::fabs(model.error_steps[k] - transistors.error_steps[k]);
        if (gap > agreement.worst_gap_steps) {
            agreement.worst_gap_steps = gap;
            agreement.worst_cycle = k;
        }
    }
    agreement.share_pct = 100 * agreement.worst_gap_steps / start_steps;
    return agreement;
}

}
