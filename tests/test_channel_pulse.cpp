// Known answers for the channel pulse check on a synthetic channel
#include <algorithm>
#include <cmath>
#include <complex>
#include <utility>

#include "channel_pulse.hpp"
#include "check.hpp"

using namespace jaspra;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double sigma = 250e-12;   // Gaussian impulse response
constexpr double delay = 2e-9;      // main tap
constexpr double tap = 0.3;         // second tap, one UI after the main one
constexpr double ui = 500e-12;
constexpr double edge = 40e-12;
constexpr double rise_start = 1e-9;
constexpr double height = 0.4;

double normal_cdf(double x) { return 0.5 * std::erfc(-x / std::sqrt(2.0)); }
double normal_pdf(double x) { return std::exp(-0.5 * x * x) / std::sqrt(2 * pi); }

// Unit ramp of one edge through the Gaussian, from the integral of its CDF
double filtered_ramp(double t) {
    auto integral = [](double u) { return u * normal_cdf(u / sigma) + sigma * normal_pdf(u / sigma); };
    return (integral(t) - integral(t - edge)) / edge;
}

double received_at(double t) {
    double value = 0;
    for (auto [weight, lag] : {std::pair<double, double>{1.0, delay}, {tap, delay + ui}})
        value += weight * height * (filtered_ramp(t - rise_start - lag) - filtered_ramp(t - rise_start - ui - lag));
    return value;
}

double source_at(double t) {
    auto ramp = [](double u) { return std::clamp(u / edge, 0.0, 1.0); };
    return height * (ramp(t - rise_start) - ramp(t - rise_start - ui));
}

Waveform synthetic_transient(double offset) {
    Waveform wave;
    wave.names = {"time", "source", "received"};
    wave.columns.resize(3);
    for (int i = 0; i <= 9000; ++i) {
        double t = i * 1e-12;
        wave.columns[0].push_back(t);
        wave.columns[1].push_back(source_at(t));
        wave.columns[2].push_back(received_at(t) + offset);
    }
    return wave;
}

Transfer synthetic_transfer() {
    Transfer transfer{50e6, {}};
    for (int k = 1; k <= 100; ++k) {
        double f = k * transfer.step;
        std::complex<double> lag(0, -2 * pi * f);
        transfer.values.push_back(std::exp(-2 * pi * pi * sigma * sigma * f * f) *
                                  (std::exp(lag * delay) + tap * std::exp(lag * (delay + ui))));
    }
    return transfer;
}

}  // namespace

TEST(pulse_check_synthetic_channel) {
    PulseComparison pulse = compare_pulse(synthetic_transient(0), synthetic_transfer());
    CHECK(pulse.worst_difference < 0.5 * pulse_difference_bound);
    CHECK_NEAR(pulse.ui, ui, 0.5e-12);

    // the peak and cursors from the closed form, on a 1 ps grid
    double best_time = 0, best = -1;
    for (double t = 0; t <= 9e-9; t += 1e-12)
        if (received_at(t) > best) best = received_at(t), best_time = t;
    double source_middle = rise_start + edge / 2 + ui / 2;
    CHECK_NEAR(pulse.peak_delay, best_time - source_middle, 1.5e-12);
    CHECK(pulse.peak_delay > delay && pulse.peak_delay < delay + ui / 2);
    CHECK_NEAR(pulse.peak_transient, best, 1e-9);
    CHECK_NEAR(pulse.peak_fft, best, 0.5e-3);
    for (int offset = -1; offset <= 3; ++offset)
        CHECK_NEAR(pulse.cursors[offset + 1], received_at(best_time + offset * ui), 1e-5);

    // the second tap makes the first post-cursor larger than the pre-cursor (129 against 81 mV)
    CHECK(pulse.cursors[2] > pulse.cursors[0] + 0.03);
}

TEST(pulse_check_rejects_a_different_pair) {
    PulseComparison pulse = compare_pulse(synthetic_transient(0.705), synthetic_transfer());
    CHECK_NEAR(pulse.worst_difference, 0.705, 1e-3);
    CHECK(!(pulse.worst_difference <= pulse_difference_bound));

    // a received pulse one UI late
    Waveform late = synthetic_transient(0);
    for (std::size_t i = 0; i < late.columns[0].size(); ++i)
        late.columns[2][i] = received_at(late.columns[0][i] - ui);
    CHECK(compare_pulse(late, synthetic_transfer()).worst_difference > 0.1);
}

TEST(pulse_check_rejects_bad_inputs) {
    Transfer short_sweep = synthetic_transfer();
    short_sweep.values.resize(20);
    CHECK_THROWS(compare_pulse(synthetic_transient(0), short_sweep));

    Transfer coarse = synthetic_transfer();
    coarse.step = 200e6;  // 1/df shorter than the transient
    CHECK_THROWS(compare_pulse(synthetic_transient(0), coarse));

    Waveform no_pulse = synthetic_transient(0);
    for (double& value : no_pulse.columns[1]) value = 0;
    CHECK_THROWS(compare_pulse(no_pulse, synthetic_transfer()));

    Waveform missing = synthetic_transient(0);
    missing.names[2] = "other";
    CHECK_THROWS(compare_pulse(missing, synthetic_transfer()));
    CHECK_THROWS(compare_pulse(synthetic_transient(0), Transfer{100e6, {}}));
}
