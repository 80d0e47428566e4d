#include "agreement.hpp"
#include "measure.hpp"
#include "checks.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

using namespace rovic;
using namespace rovic::test;

namespace {

constexpr double period = 4e-9;
constexpr double start_steps = 12;

// a damped response from 12 raw steps late
std::vector<double> response(std::size_t cycles)
{
    std::vector<double> error;
    for (std::size_t k = 0; k < cycles; ++k)
        error.push_back(start_steps * std::pow(0.85, static_cast<double>(k)) * std::cos(0.3 * static_cast<double>(k)));
    return error;
}

std::string model_csv(const std::vector<double>& error)
{
    std::string text = "# phase error from edge times, a test case\ncycle,ref_time_s,error_steps\n";
    for (std::size_t k = 0; k < error.size(); ++k) {
        char line[96];
        std::snprintf(line, sizeof line, "%zu,%.6e,%.4f\n", k, 1e-9 + k * period, error[k]);
        text += line;
    }
    return text;
}

std::string trace_csv(const std::vector<double>& error, const std::vector<std::size_t>& unpaired = {})
{
    std::string text = "time_ns,error_steps,code\n";
    for (std::size_t k = 0; k < error.size(); ++k) {
        bool missing = false;
        for (const std::size_t index : unpaired)
            missing = missing || index == k;
        char line[96];
        if (missing)
            std::snprintf(line, sizeof line, "%.6f,nan,512\n", 4.95 + k * period * 1e9);
        else
            std::snprintf(line, sizeof line, "%.6f,%.4f,512\n", 4.95 + k * period * 1e9, error[k]);
        text += line;
    }
    return text;
}

StepResponse model_of(const std::string& text)
{
    std::istringstream in(text);
    return parse_model_step(in, "model.csv");
}

StepResponse trace_of(const std::string& text)
{
    std::istringstream in(text);
    return parse_lock_trace(in, "lock_trace.csv");
}

Agreement compare(const std::vector<double>& model, const std::vector<double>& transistors)
{
    return compare_steps(model_of(model_csv(model)), trace_of(trace_csv(transistors)), start_steps, period);
}

// cases
void same_response()
{
    const auto error = response(40);
    const auto agreement = compare(error, error);
    near(agreement.share_pct, 0, 1e-9, "identical responses agree");
    check(agreement.cycles == 40, "every cycle compared");
}

void one_gap()
{
    auto model = response(40);
    const auto transistors = model;
    model[9] += 1.2;
    const auto agreement = compare(model, transistors);
    near(agreement.share_pct, 10, 1e-3, "a gap of 1.2 steps is 10% of 12");
    check(agreement.worst_cycle == 9, "the gap is placed at cycle 9");
}

void worst_in_both_orders()
{
    const auto base = response(30);
    for (const bool later_larger : {false, true}) {
        auto model = base;
        model[4] += later_larger ? 0.6 : 1.8;
        model[20] -= later_larger ? 1.8 : 0.6;
        const auto agreement = compare(model, base);
        near(agreement.share_pct, 15, 1e-3, "the larger of two gaps is taken");
        check(agreement.worst_cycle == (later_larger ? 20u : 4u), "the larger gap's cycle is reported");
    }
}

void factor_of_two()
{
    const auto transistors = response(30);
    auto model = transistors;
    for (auto& value : model)
        value *= 2;
    near(compare(model, transistors).share_pct, 100, 1e-3, "a response twice as large misses by the whole step");
    near(compare(transistors, model).share_pct, 100, 1e-3, "and the same the other way round");
}

void swapped_sign()
{
    const auto transistors = response(30);
    auto model = transistors;
    for (auto& value : model)
        value = -value;
    near(compare(model, transistors).share_pct, 200, 1e-3, "a response of the wrong sign misses by twice the step");
}

void unequal_lengths()
{
    throws<BadInput>([] { compare(response(30), response(31)); }, "a model one cycle longer fails");
    throws<BadInput>([] { compare(response(31), response(30)); }, "a trace one cycle longer fails");
}

void unpaired_cycles()
{
    const auto error = response(20);
    const auto ends = trace_of(trace_csv(error, {0, 19}));
    check(ends.error_steps.size() == 18, "unpaired cycles at the ends are dropped");
    near(ends.error_steps.front(), error[1], 1e-4, "the response starts at the first paired cycle");
    throws<BadInput>([&] { trace_of(trace_csv(error, {7})); }, "an unpaired cycle inside the response fails");
}

void skipped_cycle()
{
    const auto error = response(20);
    std::string text = model_csv(error);
    const auto at = text.find("5,2.1000");
    check(at != std::string::npos, "the test case holds cycle 5");
    text.replace(at, 8, "5,2.5000");
    throws<BadInput>([&] { compare_steps(model_of(text), trace_of(trace_csv(error)), start_steps, period); },
                     "a cycle a period out of place fails");
}

void garbled_files()
{
    throws<BadInput>([] { model_of("cycle,ref_time_s,error_steps\n0,1e-9,twelve\n"); }, "a word for a number fails");
    throws<BadInput>([] { model_of("cycle,ref_time_s\n0,1e-9\n"); }, "a wrong model header fails");
    throws<BadInput>([] { model_of("cycle,ref_time_s,error_steps\n0,1e-9,12,3\n"); }, "a fourth value fails");
    throws<BadInput>([] { model_of("cycle,ref_time_s,error_steps\n1,1e-9,12\n"); }, "cycles out of order fail");
    throws<BadInput>([] { model_of("# comment only\n"); }, "a model file with no header fails");
    throws<BadInput>([] { model_of("cycle,ref_time_s,error_steps\n"); }, "a model file with no cycle fails");
    throws<BadInput>([] { trace_of("time_ns,error_steps\n4.95,12\n"); }, "a wrong trace header fails");
    throws<BadInput>([] { trace_of("time_ns,error_steps,code\n4.95,nan,512\n"); }, "a trace with no paired cycle fails");
    throws<BadInput>([] { trace_of("time_ns,error_steps,code\n4.95,12,\n"); }, "an empty value fails");
    throws<BadInput>([] { read_lock_trace(scratch + "/no_such_trace.csv"); }, "a missing trace fails");
}

void cli_compares()
{
    const auto transistors = response(25);
    auto model = transistors;
    model[3] -= 2.4;
    write_text(scratch + "/agreement_model.csv", model_csv(model));
    write_text(scratch + "/agreement_trace.csv", trace_csv(transistors));
    const auto result = run_cli("--model " + scratch + "/agreement_model.csv --trace " + scratch +
                                "/agreement_trace.csv --start-steps 12");
    check(result.status == 0, "the tool compares two good files");
    near(figure(result, "step_error_pct"), 20, 0.01, "the tool prints a 2.4-step gap as 20%");
    near(figure(result, "step_error_cycle"), 3, 0, "the tool prints the cycle of the gap");
    near(figure(result, "agreement_cycles"), 25, 0, "the tool prints the cycles compared");
}

void cli_rejects_bad_input()
{
    write_text(scratch + "/agreement_model.csv", model_csv(response(25)));
    write_text(scratch + "/agreement_short.csv", trace_csv(response(24)));
    write_text(scratch + "/agreement_garbled.csv", "time_ns,error_steps,code\n4.95,1#2,512\n");
    const std::string model = " --model " + scratch + "/agreement_model.csv";
    check(run_cli(model + " --trace " + scratch + "/agreement_short.csv --start-steps 12").status == 2,
          "the tool fails on unequal lengths");
    check(run_cli(model + " --trace " + scratch + "/agreement_garbled.csv --start-steps 12").status == 2,
          "the tool fails on a garbled trace");
    check(run_cli(model + " --trace " + scratch + "/missing.csv --start-steps 12").status == 2,
          "the tool fails on a missing trace");
    check(run_cli(model + " --trace " + scratch + "/agreement_short.csv").status == 2,
          "the tool fails without the start error");
}

}

int main(int argc, char** argv)
{
    if (!start(argc, argv, "usage: test_agreement LOOP_AGREEMENT SCRATCH_DIR", "agreement"))
        return 2;

    run_case("same_response", same_response);
    run_case("one_gap", one_gap);
    run_case("worst_in_both_orders", worst_in_both_orders);
    run_case("factor_of_two", factor_of_two);
    run_case("swapped_sign", swapped_sign);
    run_case("unequal_lengths", unequal_lengths);
    run_case("unpaired_cycles", unpaired_cycles);
    run_case("skipped_cycle", skipped_cycle);
    run_case("garbled_files", garbled_files);
    run_case("cli_compares", cli_compares);
    run_case("cli_rejects_bad_input", cli_rejects_bad_input);

    return finish("test_agreement");
}
