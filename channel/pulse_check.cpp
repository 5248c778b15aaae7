// Compares the channel's transient pulse response with the inverse FFT of its AC transfer function
#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <stdexcept>
#include <string>
#include <vector>

#include "fft.hpp"
#include "waveform.hpp"

using namespace jaspra;

namespace {

// Finest sample step of the prediction
constexpr double max_step = 2e-12;

// The sweep must end where the channel has already fallen this far
constexpr double sweep_end_limit_db = -60.0;

void print(const char* name, double value) { std::printf("%s = %.4f\n", name, value); }

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::fprintf(stderr, "usage: pulse_check TRANSIENT_WRDATA AC_WRDATA\n");
        return 2;
    }

    try {
        const Waveform transient = read_wrdata(argv[1]);
        const Transfer transfer = read_transfer(argv[2]);
        const auto& time = transient.column("time");
        const auto& source = transient.column("source");
        const auto& received = transient.column("received");

        if (std::abs(transfer.values.back()) > std::pow(10.0, sweep_end_limit_db / 20))
            throw std::runtime_error("the AC sweep ends before the transfer function has fallen by 60 dB");
        const double window = 1.0 / transfer.step;
        if (std::fabs(time.front()) > 1e-15 || time.back() > window)
            throw std::runtime_error("the transient must start at 0 and end within 1/df = " +
                                     std::to_string(window * 1e9) + " ns");

        // prediction on a power-of-two grid over one period of the sweep step
        std::size_t samples = 1;
        while (samples < window / max_step || samples / 2 <= transfer.values.size()) samples *= 2;
        const double dt = window / samples;
        std::vector<double> input;
        for (std::size_t i = 0; i * dt <= time.back(); ++i) input.push_back(value_at(transient, "source", i * dt));
        const std::vector<double> predicted = apply_transfer(input, dt, transfer.values, transfer.step);

        // difference and peaks over the transient
        double worst = 0;
        double predicted_peak = predicted.front();
        for (std::size_t i = 0; i < input.size(); ++i) {
            worst = std::max(worst, std::fabs(predicted[i] - value_at(transient, "received", i * dt)));
            predicted_peak = std::max(predicted_peak, predicted[i]);
        }
        const std::size_t peak = std::max_element(received.begin(), received.end()) - received.begin();

        // cursors one UI apart about the peak, the UI being the source pulse's width at half height
        const double half = 0.5 * *std::max_element(source.begin(), source.end());
        if (!(half > 0)) throw std::runtime_error("the source carries no positive pulse");
        const double rise = crossing_time(transient, "source", half, true, 0.0);
        const double fall = crossing_time(transient, "source", half, false, rise);
        const double ui = fall - rise;
        auto cursor = [&](int offset) { return 1e3 * value_at(transient, "received", time[peak] + offset * ui); };

        print("pulse_worst_difference_mv", 1e3 * worst);
        print("pulse_peak_transient_mv", 1e3 * received[peak]);
        print("pulse_peak_fft_mv", 1e3 * predicted_peak);
        print("pulse_peak_delay_ns", 1e9 * (time[peak] - 0.5 * (rise + fall)));
        print("pulse_cursor_pre_mv", cursor(-1));
        print("pulse_cursor_main_mv", cursor(0));
        print("pulse_cursor_post1_mv", cursor(1));
        print("pulse_cursor_post2_mv", cursor(2));
        print("pulse_cursor_post3_mv", cursor(3));
    } catch (const std::exception& error) {
        std::fprintf(stderr, "pulse_check: %s\n", error.what());
        return 1;
    }
    return 0;
}
