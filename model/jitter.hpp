// Jitter transfer from a sampling-phase trace
#pragma once
#include <complex>
#include <vector>

namespace jaspra {

// One run of sinusoidal input jitter, amplitude_steps * sin(2 pi f t), with
// t = 0 where the input's sine starts. phase[i] is the loop's sampling phase
// in steps (unwrapped) at start_ui + i * interval_ui.
struct JitterRun {
    double frequency_hz;
    double amplitude_steps;
    double start_ui;
    double interval_ui;
    std::vector<double> phase;
};

// Output over input at the jitter frequency, fitted over the largest whole
// number of periods from the first sample with a constant and a slope beside
// the sine and cosine. Throws std::runtime_error on an empty trace, less than
// one whole period, fewer than four samples a period, a sample that is not
// finite, or a frequency, amplitude or interval that is not positive.
std::complex<double> jitter_transfer(const JitterRun& run);

struct JitterPoint {
    double frequency_hz;
    double magnitude;
};

// Largest 20 log10 |H| over a sweep in any order, floored at 0 dB. The
// lowest frequency must be tracked (|H| at least -1 dB there), because a
// sweep that never reaches the tracked band says nothing about peaking.
// Throws std::runtime_error on an empty sweep, a repeated, non-positive or
// non-finite frequency, or a magnitude that is not positive and finite.
double jitter_peaking_db(const std::vector<JitterPoint>& sweep);

// Both steps at once, for a bench that holds one run per frequency
double jtf_peaking_db(const std::vector<JitterRun>& runs);

}  // namespace jaspra
