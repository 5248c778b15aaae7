// Compares the channel's transient pulse response with the inverse FFT of its AC transfer function
#include <cstdio>
#include <stdexcept>

#include "channel_pulse.hpp"

using namespace jaspra;

namespace {

void print(const char* name, double value) { std::printf("%s = %.4f\n", name, value); }

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::fprintf(stderr, "usage: pulse_check TRANSIENT_WRDATA AC_WRDATA\n");
        return 2;
    }

    try {
        PulseComparison pulse = compare_pulse(read_wrdata(argv[1]), read_transfer(argv[2]));
        print("pulse_worst_difference_mv", 1e3 * pulse.worst_difference);
        print("pulse_difference_bound_mv", 1e3 * pulse_difference_bound);
        print("pulse_peak_transient_mv", 1e3 * pulse.peak_transient);
        print("pulse_peak_fft_mv", 1e3 * pulse.peak_fft);
        print("pulse_peak_delay_ns", 1e9 * pulse.peak_delay);
        print("pulse_cursor_pre_mv", 1e3 * pulse.cursors[0]);
        print("pulse_cursor_main_mv", 1e3 * pulse.cursors[1]);
        print("pulse_cursor_post1_mv", 1e3 * pulse.cursors[2]);
        print("pulse_cursor_post2_mv", 1e3 * pulse.cursors[3]);
        print("pulse_cursor_post3_mv", 1e3 * pulse.cursors[4]);
        if (!(pulse.worst_difference <= pulse_difference_bound)) {
            std::fprintf(stderr, "pulse_check: the transient and the FFT of S21 differ by %.3f mV, over %.3f mV\n",
                         1e3 * pulse.worst_difference, 1e3 * pulse_difference_bound);
            return 1;
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "pulse_check: %s\n", error.what());
        return 1;
    }
    return 0;
}
