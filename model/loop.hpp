// Clock-recovery loop: linearised transfer and update-level simulation
#pragma once
#include <complex>
#include <deque>
#include <utility>
#include <vector>

#include "jitter.hpp"

namespace jaspra {

constexpr double ui_seconds = 0.5e-9;
constexpr int steps_per_ui = 32;
constexpr int codes_per_turn = 64;

// Delays run from an edge sample to the first sample taken at the new phase.
// An edge sample stands for its window, so the delay is counted from the
// window's middle.
struct LoopTiming {
    int update_ui = 32;
    int proportional_ui = 74;
    int integral_ui = 106;
};

// Kp in steps per update, Ki in steps per update per update
struct LoopGains {
    double kp;
    double ki;
};

// Share of a window that still samples at the old phase after a change, and
// the window that the change lands in, counted from the deciding window
struct PathDelay {
    int window;
    double old_share;
};
PathDelay path_delay(int delay_ui, int update_ui);

// Linearised loop. The window's sign is replaced by detector_gain times the
// window's mean phase error, and phases are window means, so H runs from the
// input's window mean to the sampling phase's window mean.
std::complex<double> open_loop(const LoopGains& gains, const LoopTiming& timing, double detector_gain,
                               double frequency_hz);
std::complex<double> closed_loop(const LoopGains& gains, const LoopTiming& timing, double detector_gain,
                                 double frequency_hz);

// Describing-function gain of a sign detector for a sinusoidal phase error of
// this amplitude, in decisions per step
double sinusoid_detector_gain(double amplitude_steps);

struct TransferPeak {
    double frequency_hz;
    double peaking_db;
    double bandwidth_hz;
};
// Largest |H| on a log grid from low to high, and the first -3 dB point
TransferPeak transfer_peak(const LoopGains& gains, const LoopTiming& timing, double detector_gain, double low_hz,
                           double high_hz, int points);

enum class Detector { sign, linear };

struct LoopConfig {
    LoopGains gains{3.0 / 32, 1.0 / 4096};
    LoopTiming timing;
    int fraction_bits = 14;
    double integral_limit = 1.0;

    // Sampling phase of codes 0..63 in steps (empty: code c samples at c).
    // Code c + 64 samples one turn after code c.
    std::vector<double> phase_table;

    // The linear detector and an unrounded code serve checks against H(z)
    Detector detector = Detector::sign;
    double linear_gain = 1.0;
    bool round_code = true;
};

// Input phase in steps: offset, frequency offset and sinusoidal jitter.
// A positive ppm makes the input later every UI, so the code must rise.
// Random jitter is a Gaussian on every edge sample, from a fixed seed, and
// is left out of the recorded input phase.
struct LoopInput {
    double offset_steps = 0.5;
    double ppm = 0;
    double jitter_amplitude_steps = 0;
    double jitter_frequency_hz = 0;
    double random_jitter_steps = 0;
    unsigned seed = 1;
};

// Loop registers, with the decisions still on their way into the integral
// and the codes still on their way to the interpolator (landing UI, phase)
struct LoopState {
    double accumulator = 0;
    double integral = 0;
    std::deque<double> integral_pipe;
    std::deque<std::pair<long, double>> landing;
    double sample_phase = 0;
};

// A loop at rest on the code nearest to this input phase
LoopState rest_state(const LoopConfig& config, double phase_steps);

// Per-update code and decision, and the sampling and input phase at every UI
struct LoopRun {
    std::vector<long> code;
    std::vector<double> decision;
    std::vector<double> integral;
    std::vector<double> sample_phase;
    std::vector<double> input_phase;
    LoopState final_state;
};

// Runs updates from a state, with the first window at start_ui
LoopRun run_loop(const LoopConfig& config, const LoopInput& input, const LoopState& start, long updates,
                 long start_ui = 0);

double sample_phase_of_code(const std::vector<double>& phase_table, long code);

struct LimitCycle {
    double peak_steps = 0;
    double period_updates = 0;
    int codes_visited = 0;
    double offset_steps = 0;
};

// Noise-free limit cycle at one input phase, measured after settling, and the
// worst over input phases spread across every code and between codes
LimitCycle limit_cycle(const LoopConfig& config, double offset_steps, long settle_updates, long record_updates);
LimitCycle worst_limit_cycle(const LoopConfig& config, int offsets_per_step, long settle_updates,
                             long record_updates);

// Bang-bang prediction for n whole windows that still start at the old phase
// after the deciding one: +-(n + 1/2) Kp steps about the input, period
// 2 (2n + 1) updates. A rounded code instead swings the accumulator about the
// boundary between the two codes that bracket the input, by less than
// (n + 1) Kp, which bounds the codes visited and their distance from the input.
struct LimitCyclePrediction {
    int delay_updates;
    double peak_steps;
    double period_updates;
    double rounded_peak_steps;
    int rounded_codes;
};
LimitCyclePrediction predict_limit_cycle(const LoopGains& gains, const LoopTiming& timing);

// Frequency hold: acquisition gains from rest, then tracking gains with the
// integral register kept, each from its own config
struct FrequencyHold {
    double peak_error_steps;
    double mean_integral;
    bool held;
};
FrequencyHold hold_frequency(const LoopConfig& acquisition, const LoopConfig& tracking, double ppm,
                             long acquisition_updates, long tracking_symbols, double hold_limit_steps);

// Update-level jitter transfer at each frequency, from rest at offset_steps
std::vector<JitterPoint> loop_jitter_sweep(const LoopConfig& config, const std::vector<double>& frequencies_hz,
                                           double amplitude_steps, double offset_steps,
                                           double random_jitter_steps = 0);

std::vector<double> log_frequencies(double low_hz, double high_hz, int points);

// Figures of one set of tracking gains. Peaking is the worst over the input
// offsets, at amplitude_steps, and the frequency hold starts from rest with
// the acquisition gains.
struct GainFigures {
    LimitCyclePrediction prediction;
    LimitCycle limit_cycle;
    double peaking_db;
    double peaking_hz;
    TransferPeak linear;
    FrequencyHold hold_late;
    FrequencyHold hold_early;
};
GainFigures evaluate_gains(const LoopConfig& acquisition, const LoopConfig& tracking,
                           const std::vector<double>& frequencies_hz, const std::vector<double>& offsets_steps,
                           double amplitude_steps, double random_jitter_steps);

}  // namespace jaspra
