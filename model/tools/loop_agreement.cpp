#include "agreement.hpp"
#include "cli.hpp"
#include "measure.hpp"

#include <cstdio>
#include <iostream>
#include <string>

namespace {

const char* const usage =
    "usage: loop_agreement --model FILE --trace FILE --start-steps X [--fref-mhz 250]\n"
    "FILE of --model is the csv of rovic_model step, FILE of --trace the trace of loop_measure.\n"
    "Both must hold the same cycles from the first paired one; the gap is a share of X.\n";

struct Options {
    std::string model;
    std::string trace;
    double start_steps = 0;
    double fref_mhz = 250;
};

Options parse_options(int argc, char** argv)
{
    Options options;
    rovic::read_options(argc, argv, [&](const std::string& option, const std::string& value) {
        if (option == "--model") options.model = value;
        else if (option == "--trace") options.trace = value;
        else if (option == "--start-steps") options.start_steps = rovic::number(option, value);
        else if (option == "--fref-mhz") options.fref_mhz = rovic::number(option, value);
        else return false;
        return true;
    });
    if (options.model.empty() || options.trace.empty())
        throw rovic::BadInput("--model and --trace are required");
    if (options.start_steps <= 0 || options.fref_mhz <= 0)
        throw rovic::BadInput("--start-steps and --fref-mhz must be positive");
    return options;
}

int run(const Options& options)
{
    const auto model = rovic::read_model_step(options.model);
    const auto transistors = rovic::read_lock_trace(options.trace);
    const auto agreement = rovic::compare_steps(model, transistors, options.start_steps, 1e-6 / options.fref_mhz);

    std::printf("step_error_pct = %.2f\n", agreement.share_pct);
    std::printf("step_error_steps = %.3f\n", agreement.worst_gap_steps);
    std::printf("step_error_cycle = %zu\n", agreement.worst_cycle);
    std::printf("agreement_cycles = %zu\n", agreement.cycles);
    std::printf("model_initial_steps = %.3f\n", model.error_steps.front());
    std::printf("transistor_initial_steps = %.3f\n", transistors.error_steps.front());
    return 0;
}

}

int main(int argc, char** argv)
{
    return rovic::run_tool("loop_agreement", usage, argc, argv, [&] { return run(parse_options(argc, argv)); });
}
