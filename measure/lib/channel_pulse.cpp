#include "channel_pulse.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

namespace jaspra {

namespace {

// Finest sample step of the prediction
constexpr double max_step = 2e-12;

constexpr double sweep_end_limit_db = -60.0;

}  // namespace

PulseComparison compare_pulse(const Waveform& transient, const Transfer& transfer) {
    const auto& time = transient.column("time");
    const auto& source = transient.column("source");
    const auto& received = transient.column("received");

    if (transfer.values.empty() || !(transfer.step > 0)) throw std::runtime_error("pulse: empty transfer function");
    if (std::abs(transfer.values.back()) > std::pow(10.0, sweep_end_limit_db / 20))
        throw std::runtime_error("pulse: the AC sweep ends before the transfer function has fallen by 60 dB");
    const double window = 1.0 / transfer.step;
    if (std::fabs(time.front()) > 1e-15 || time.back() > window)
        throw std::runtime_error("pulse: the transient must start at 0 and end within 1/df = " +
                                 std::to_string(window * 1e9) + " ns");

    // prediction on a power-of-two grid over one period of the sweep step
    std::size_t samples = 1;
    while (samples < window / max_step || samples / 2 <= transfer.values.size()) samples *= 2;
    const double dt = window / samples;
    std::vector<double> input;
    for (std::size_t i = 0; i * dt <= time.back(); ++i) input.push_back(value_at(transient, "source", i * dt));
    const std::vector<double> predicted = apply_transfer(input, dt, transfer.values, transfer.step);

    PulseComparison result{};
    result.worst_difference = 0;
    result.peak_fft = predicted.front();
    for (std::size_t i = 0; i < input.size(); ++i) {
        result.worst_difference =
            std::max(result.worst_difference, std::fabs(predicted[i] - value_at(transient, "received", i * dt)));
        result.peak_fft = std::max(result.peak_fft, predicted[i]);
    }

    const double half = 0.5 * *std::max_element(source.begin(), source.end());
    if (!(half > 0)) throw std::runtime_error("pulse: the source carries no positive pulse");
    const double rise = crossing_time(transient, "source", half, true, 0.0);
    const double fall = crossing_time(transient, "source", half, false, rise);
    result.ui = fall - rise;

    const std::size_t peak = std::max_element(received.begin(), received.end()) - received.begin();
    result.peak_transient = received[peak];
    result.peak_delay = time[peak] - 0.5 * (rise + fall);
    for (int offset = -1; offset <= 3; ++offset)
        result.cursors[offset + 1] = value_at(transient, "received", time[peak] + offset * result.ui);
    return result;
}

}  // namespace jaspra
