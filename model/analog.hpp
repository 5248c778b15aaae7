// Symbol-by-symbol model of the eye nodes and the eight slicers
#pragma once
#include <array>
#include <cstdint>
#include <random>
#include <string>
#include <vector>

namespace jaspra::model {

constexpr double ui = 500e-12;
constexpr double clock_period = 2 * ui;
constexpr double pi_step = clock_period / 64;
constexpr int pi_codes = 64;
constexpr int dac_codes = 32;
constexpr int slicer_count = 8;

// Slicer order of the trim port
enum Slicer { u0, m0, l0, u180, m180, l180, e90, e270 };

// Eye-node response to one +3 symbol launched at time 0, sampled every step
// from start on. Zero outside the table.
struct Pulse {
    double start = 0;
    double step = ui / 64;
    std::vector<double> volts;

    double at(double t) const;
    double end() const { return start + step * (volts.size() - 1); }
};

// Cursor k of a pulse sampled at phase (seconds after launch): p(phase + k UI)
double cursor(const Pulse& pulse, double phase, int k);

// Everything the model takes from the block benches of one corner, and the
// stated noise, jitter and residual offsets. Volts and seconds.
struct Parameters {
    std::string corner;

    // victim, far-end aggressor a (PRBS9), near-end aggressor b (PRBS11)
    Pulse victim, far, near;

    // The same launches at the pads, and the eye-node pulse of a one-UI,
    // one-volt differential pulse driven onto the pads: the channel and the
    // CTLE of the IBIS-AMI views. Bench lane measures ctle; it is empty
    // elsewhere.
    Pulse victim_pad, far_pad, near_pad;
    Pulse ctle;

    // Switching point of each slicer at zero trim and zero threshold
    std::array<double, slicer_count> offset{};

    // Switching-point shift per trim code, for positive and for negative codes
    double trim_up = 0, trim_down = 0;

    // Switching-point shift of an outer slicer per volt of vtp - vtn, in place
    // behind the front end and the DAC, and on the slicer bench's ideal sources
    double threshold_gain = 1;
    double threshold_gain_bench = 1;

    std::array<double, dac_codes> dac_volts{};

    // ck0 crossing to the buffered slice clock crossing, unwrapped over the codes
    std::array<double, pi_codes> pi_delay{};
    double ck0_first_edge = 125e-12;

    // Buffer delay under each slice's rx_top load (ck0b, ck90b, ck180b,
    // ck270b) less that under the interpolator bench's lumped load
    std::array<double, 4> clock_load{};

    // Stated Gaussian noise at the eye nodes and on the sampling phase
    double ctle_noise_rms = 0;
    double slicer_noise_rms = 0;
    double jitter_rms = 0;

    // CTLE signal-pair offset at the eye nodes; calibration never sees it
    double ctle_offset = 0;
};

// Periodic pattern (a PRBS sent forever) or a finite one (zero outside).
// levels[0] is symbol first, which a run-in puts before zero.
struct Pattern {
    std::vector<int> levels;
    bool periodic = true;
    long long first = 0;
    int at(long long j) const;
};

// What the analog lane is doing: frequency offset, sinusoidal jitter on the
// transmitted symbols, aggressor delay, which lanes send and whether noise is on
struct Conditions {
    double ppm = 0;  // positive: the transmitter's UI is longer, so the input comes later every UI
    double sj_amplitude = 0;  // seconds, peak
    double sj_frequency = 0;
    double sj_start = 0;      // the sine starts from zero here
    double aggressor_delay = 0;
    bool victim_on = true;
    bool aggressors_on = true;
    bool noise = true;
    uint64_t seed = 1;
};

// What the logic drives into rx_top, already decoded
struct Controls {
    std::array<int, 4> slice_code{};
    int dac_code = 0;
    std::array<int, slicer_count> trim{};
    bool cal_en = false;
};

// One window of eight symbols: thermometer and edge bits as dout and eout
struct Window {
    uint32_t dout = 0;
    uint8_t eout = 0;
};

// Eye-node differential from elsewhere, such as the AMI library's
// equalized input, in place of the pulses and patterns
class EyeSource {
public:
    virtual ~EyeSource() = default;
    virtual double at(double t) const = 0;
};

class Lane {
public:
    Lane(const Parameters& parameters, const Conditions& conditions, Pattern victim, Pattern far, Pattern near,
         const EyeSource* source = nullptr);

    // Eye-node differential at time t without noise
    double eye(double t) const;

    // Main-cursor symbol of the victim sampled at t, and its level
    long long symbol_at(double t) const;
    int level_at(double t) const { return victim_.at(symbol_at(t)); }

    // Switching point of slicer n under the controls
    double switching_point(int n, const Controls& controls) const;

    // Samples of clock period m (ck0 crossing at ck0_first_edge + m T) for
    // every slice, at the slice's own unwrapped delay
    double sample_time(long long period, int slice) const;

    // Slices take a new code at the shortest move of their delay, so a wrap
    // from code 63 to 0 keeps the clock continuous
    void set_codes(const std::array<int, 4>& codes);
    double slice_delay(int slice) const { return unwrapped_[slice]; }

    // Decisions of clock periods first .. first + 3
    Window window(long long first, const Controls& before, const Controls& after, int switch_period);

    // Data sample times and values of the last window, in symbol order
    const std::array<double, 8>& last_times() const { return last_times_; }
    const std::array<double, 8>& last_values() const { return last_values_; }

    const Parameters& parameters() const { return parameters_; }
    Conditions& conditions() { return conditions_; }

private:
    double lane_sum(const Pulse& pulse, const Pattern& pattern, double t, double delay) const;
    double launch_time(long long j) const;

    Parameters parameters_;
    Conditions conditions_;
    Pattern victim_, far_, near_;
    const EyeSource* source_ = nullptr;
    double ui_tx_;
    std::array<int, 4> codes_{};
    std::array<double, 4> unwrapped_{};
    bool placed_ = false;
    std::mt19937_64 random_;
    std::normal_distribution<double> gauss_{0.0, 1.0};
    std::array<double, 8> last_times_{}, last_values_{};
};

}  // namespace jaspra::model
