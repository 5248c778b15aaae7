#include <cmath>
#include <complex>
#include <limits>
#include <vector>

#include "check.hpp"
#include "jitter.hpp"
#include "loop.hpp"

using namespace jaspra;

namespace {

// Sine at f with its own amplitude, phase, offset and slope, sampled from start
JitterRun sine_run(double frequency_hz, double amplitude, double degrees, double periods, double interval_ui = 1,
                   double start_ui = 0, double offset = 0, double slope_per_ui = 0) {
    JitterRun run{frequency_hz, 1.6, start_ui, interval_ui, {}};
    double period_ui = 1 / (frequency_hz * ui_seconds);
    std::size_t count = std::size_t(std::ceil(periods * period_ui / interval_ui));
    for (std::size_t i = 0; i < count; ++i) {
        double t = start_ui + i * interval_ui;
        run.phase.push_back(offset + slope_per_ui * t +
                            amplitude * std::sin(2 * M_PI * frequency_hz * ui_seconds * t + degrees * M_PI / 180));
    }
    return run;
}

double db(std::complex<double> h) { return 20 * std::log10(std::abs(h)); }

}  // namespace

// One frequency

TEST(jitter_trace_equal_to_input_is_0_db) {
    auto h = jitter_transfer(sine_run(1e6, 1.6, 0, 5));
    CHECK_NEAR(db(h), 0.0, 1e-6);
    CHECK_NEAR(std::arg(h), 0.0, 1e-6);
}

TEST(jitter_twice_the_amplitude_is_6_02_db) {
    CHECK_NEAR(db(jitter_transfer(sine_run(1e6, 3.2, 0, 5))), 6.0206, 1e-4);
    CHECK_NEAR(db(jitter_transfer(sine_run(1e6, 0.8, 0, 5))), -6.0206, 1e-4);
}

TEST(jitter_quarter_period_shift_keeps_magnitude_and_sign) {
    auto late = jitter_transfer(sine_run(1e6, 1.6, -90, 5));
    auto early = jitter_transfer(sine_run(1e6, 1.6, 90, 5));
    CHECK_NEAR(std::abs(late), 1.0, 1e-6);
    CHECK_NEAR(std::abs(early), 1.0, 1e-6);
    CHECK_NEAR(std::arg(late) * 180 / M_PI, -90.0, 1e-4);
    CHECK_NEAR(std::arg(early) * 180 / M_PI, 90.0, 1e-4);
}

TEST(jitter_offset_slope_and_odd_period_do_not_leak) {
    // 2.3 MHz is 434.78 UI, so no whole number of samples fits one period
    auto h = jitter_transfer(sine_run(2.3e6, 1.2, 30, 7.6, 1, 0, 17.25, 3e-4));
    CHECK_NEAR(std::abs(h), 0.75, 1e-6);
    CHECK_NEAR(std::arg(h) * 180 / M_PI, 30.0, 1e-4);
}

TEST(jitter_start_time_and_interval_are_used) {
    // A trace sampled once an update and starting a quarter period in
    double period_ui = 1 / (0.5e6 * ui_seconds);
    auto h = jitter_transfer(sine_run(0.5e6, 1.6, 0, 4, 32, period_ui / 4));
    CHECK_NEAR(db(h), 0.0, 1e-6);
    CHECK_NEAR(std::arg(h), 0.0, 1e-6);

    auto shifted = sine_run(0.5e6, 1.6, 0, 4, 32, period_ui / 4);
    shifted.start_ui = 0;
    CHECK_NEAR(std::arg(jitter_transfer(shifted)) * 180 / M_PI, 90.0, 0.1);
}

TEST(jitter_bad_traces_fail) {
    JitterRun empty{1e6, 1.6, 0, 1, {}};
    CHECK_THROWS(jitter_transfer(empty));
    CHECK_THROWS(jitter_transfer(sine_run(1e6, 1.6, 0, 0.9)));

    auto run = sine_run(1e6, 1.6, 0, 3);
    run.phase[100] = std::numeric_limits<double>::quiet_NaN();
    CHECK_THROWS(jitter_transfer(run));
    run = sine_run(1e6, 1.6, 0, 3);
    run.phase.back() = std::numeric_limits<double>::infinity();
    CHECK_THROWS(jitter_transfer(run));

    run = sine_run(1e6, 1.6, 0, 3);
    run.frequency_hz = 0;
    CHECK_THROWS(jitter_transfer(run));
    run = sine_run(1e6, 1.6, 0, 3);
    run.amplitude_steps = -1.6;
    CHECK_THROWS(jitter_transfer(run));
    run = sine_run(1e6, 1.6, 0, 3);
    run.interval_ui = 0;
    CHECK_THROWS(jitter_transfer(run));

    // 20 MHz sampled every 32 UI is about three samples a period
    CHECK_THROWS(jitter_transfer(sine_run(20e6, 1.6, 0, 40, 32)));
}

// Peaking over a sweep

TEST(jitter_peaking_largest_first_in_both_orders) {
    std::vector<JitterPoint> rising = {{1e5, 1.1}, {1e6, 1.0}, {1e7, 0.5}};
    std::vector<JitterPoint> falling = {{1e7, 0.5}, {1e6, 1.0}, {1e5, 1.1}};
    CHECK_NEAR(jitter_peaking_db(rising), 0.8279, 1e-4);
    CHECK_NEAR(jitter_peaking_db(falling), 0.8279, 1e-4);
}

TEST(jitter_peaking_largest_last_in_both_orders) {
    std::vector<JitterPoint> rising = {{1e5, 1.0}, {1e6, 0.9}, {1e7, 1.2}};
    std::vector<JitterPoint> falling = {{1e7, 1.2}, {1e6, 0.9}, {1e5, 1.0}};
    CHECK_NEAR(jitter_peaking_db(rising), 1.5836, 1e-4);
    CHECK_NEAR(jitter_peaking_db(falling), 1.5836, 1e-4);
}

TEST(jitter_peaking_never_below_0_db_where_tracked) {
    CHECK_NEAR(jitter_peaking_db({{1e5, 0.98}, {1e6, 0.7}, {1e7, 0.1}}), 0.0, 1e-12);
}

TEST(jitter_peaking_bad_sweeps_fail) {
    CHECK_THROWS(jitter_peaking_db({}));
    CHECK_THROWS(jitter_peaking_db({{1e5, 0.5}, {1e6, 1.2}}));
    CHECK_THROWS(jitter_peaking_db({{1e5, 1.0}, {1e5, 1.1}}));
    CHECK_THROWS(jitter_peaking_db({{1e5, 1.0}, {1e6, 0.0}}));
    CHECK_THROWS(jitter_peaking_db({{1e5, 1.0}, {-1e6, 1.1}}));
    CHECK_THROWS(jitter_peaking_db({{1e5, 1.0}, {1e6, std::numeric_limits<double>::quiet_NaN()}}));
}

TEST(jitter_peaking_from_runs) {
    std::vector<JitterRun> runs = {sine_run(2e5, 1.6, -5, 3), sine_run(1e6, 1.6 * 1.12, -40, 5),
                                   sine_run(5e6, 0.4, -120, 8)};
    CHECK_NEAR(jtf_peaking_db(runs), 0.9844, 1e-3);
    runs[1].phase.clear();
    CHECK_THROWS(jtf_peaking_db(runs));
}
