#pragma once

#include <cstddef>
#include <istream>
#include <string>
#include <vector>

namespace rovic {

// phase error a reference cycle, in raw steps beyond the set point
struct StepResponse {
    std::string source;
    std::vector<double> time;
    std::vector<double> error_steps;
};

// rovic_model step --csv: comment lines, then cycle,ref_time_s,error_steps
StepResponse parse_model_step(std::istream& in, const std::string& source);

// loop_measure --trace: time_ns,error_steps,code, with nan where no div edge was paired.
// Unpaired cycles before the first paired one and after the last are dropped; one between them fails.
StepResponse parse_lock_trace(std::istream& in, const std::string& source);

StepResponse read_model_step(const std::string& path);
StepResponse read_lock_trace(const std::string& path);

struct Agreement {
    std::size_t cycles = 0;
    std::size_t worst_cycle = 0;
    double worst_gap_steps = 0;
    double share_pct = 0;
};

// Largest gap between the two responses cycle by cycle, as a share of the start error.
// Both must hold the same number of cycles, each one reference period after the last.
Agreement compare_steps(const StepResponse& model, const StepResponse& transistors, double start_steps,
                        double ref_period);

}
