#include "sequences.hpp"

#include <cmath>

namespace rovic {

namespace {

void reset(Loop& loop)
{
    loop.hold_reset();
    loop.run(4);
    loop.release_reset();

    // the logic's reset synchroniser takes two edges before it accepts writes
    loop.run(2);
}

}

void start_cold(Loop& loop, int n)
{
    reset(loop);
    loop.write(ndiv, n);
    loop.write(ctrl, ctrl_run);
}

void start_track(Loop& loop, int n, int band, int code, int gain_mul)
{
    reset(loop);
    loop.write(ndiv, n);
    loop.write(band_preset, band);
    loop.write(code_low, code & 255);
    loop.write(code_high, code >> 8);
    loop.write(gain_multiplier, gain_mul);
    loop.write(ctrl, ctrl_run | ctrl_track);
}

Outcome run_to_lock(Loop& loop, int n, long watchdog)
{
    Outcome outcome;
    outcome.cycles = loop.run(watchdog, [](const Loop& l) { return l.outputs().lock || l.outputs().error; });
    const LogicOutputs& out = loop.outputs();
    outcome.locked = out.lock;
    outcome.error = out.error;
    outcome.error_code = out.error_code;
    outcome.band = out.band;
    outcome.code = mean_code(loop, 32);
    outcome.gain_multiplier = loop.logic().gain_multiplier();
    if (outcome.locked) {
        outcome.lock_time = loop.time() - loop.release_time();

        // the code reached, averaged over the cycles after the flag
        const long settled = 128;
        loop.run(settled);
        outcome.code = mean_code(loop, settled);
    }
    outcome.residual_ppm = residual_ppm(loop, n, outcome.band, static_cast<int>(std::lround(outcome.code)));
    return outcome;
}

double mean_code(const Loop& loop, long cycles)
{
    const auto& history = loop.history();
    const long count = std::min<long>(cycles, static_cast<long>(history.size()));
    double sum = 0;
    for (long i = 0; i < count; ++i)
        sum += history[history.size() - 1 - static_cast<std::size_t>(i)].outputs.code;
    return count ? sum / static_cast<double>(count) : 0.0;
}

double residual_ppm(const Loop& loop, int n, int band, int code)
{
    const double target = n * loop.fit().fref;
    return (loop.oscillator().code_frequency(band, code) - target) / target * 1e6;
}

double match_start(Loop& loop, int band, int code, double frequency)
{
    const double own = loop.oscillator().code_frequency(band, code);
    loop.set_frequency_scale(frequency / own);
    return (own - frequency) / frequency * 1e6;
}

}
