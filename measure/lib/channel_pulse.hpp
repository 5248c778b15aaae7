// Channel pulse from the transient against the inverse FFT of the AC sweep
#pragma once
#include <array>

#include "fft.hpp"
#include "waveform.hpp"

namespace jaspra {

// Worst difference that still counts as agreement; the two methods agree to
// about 0.03 mV on the project's channel
constexpr double pulse_difference_bound = 1e-3;

// transient holds "source" (one positive pulse) and "received" from time 0.
// The UI is the source's width at half height, the delay runs from the
// middle of the source pulse to the received peak, and the cursors sit one
// UI apart about that peak (pre, main, post 1 to 3).
struct PulseComparison {
    double worst_difference;
    double peak_transient;
    double peak_fft;
    double peak_delay;
    double ui;
    std::array<double, 5> cursors;
};

// Throws when the sweep ends before |H| has fallen by 60 dB, when the
// transient does not start at 0 or outlasts 1/df, or when the source has no
// positive pulse
PulseComparison compare_pulse(const Waveform& transient, const Transfer& transfer);

}  // namespace jaspra
