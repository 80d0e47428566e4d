#pragma once

#include "loop.hpp"

namespace rovic {

// register addresses
enum Register { ctrl = 0, ndiv = 1, band_preset = 2, code_low = 3, code_high = 4, gain = 5, setpoint = 6,
                lock_window = 7, gain_multiplier = 8 };

constexpr int ctrl_run = 1;
constexpr int ctrl_track = 8;

// reset, release, then N and run
void start_cold(Loop& loop, int n);

// reset, release, then N, the presets, and run with track
void start_track(Loop& loop, int n, int band, int code, int gain_mul);

struct Outcome {
    bool locked = false;
    double lock_time = 0;
    bool error = false;
    int error_code = 0;
    int band = 0;
    double code = 0;
    int gain_multiplier = 0;
    double residual_ppm = 0;
    long cycles = 0;
};

// Runs until the lock flag rises, the error flag rises or the watchdog (reference cycles)
// runs out. After a lock it runs 128 cycles more for the mean code.
Outcome run_to_lock(Loop& loop, int n, long watchdog);

// mean code over the last cycles of the history
double mean_code(const Loop& loop, long cycles);

// preset frequency error of a band and code, in ppm of N fref
double residual_ppm(const Loop& loop, int n, int band, int code);

// Scales every band so that the ring runs at frequency at this band and code, and returns the fitted
// ring's own error there against that frequency, in ppm.
double match_start(Loop& loop, int band, int code, double frequency);

}
