#include <cmath>
#include <complex>
#include <limits>
#include <vector>

#include "check.hpp"
#include "jitter.hpp"
#include "loop.hpp"

using namespace jaspra;
using Complex = std::complex<double>;

namespace {

Complex z_inverse(double frequency_hz, int update_ui = 32) {
    return std::polar(1.0, -2 * M_PI * frequency_hz * update_ui * ui_seconds);
}

std::vector<double> window_means(const std::vector<double>& trace, std::size_t first, int window) {
    std::vector<double> means;
    for (std::size_t start = first; start + window <= trace.size(); start += window) {
        double sum = 0;
        for (int i = 0; i < window; ++i) sum += trace[start + i];
        means.push_back(sum / window);
    }
    return means;
}

// Code c samples at c, except code 10, which samples 0.4 step late
std::vector<double> table_with_one_late_code() {
    std::vector<double> table(64);
    for (int c = 0; c < 64; ++c) table[c] = c;
    table[10] = 10.4;
    return table;
}

}  // namespace

// Path delays

TEST(loop_path_delay_counts_from_window_middle) {
    PathDelay proportional = path_delay(74, 32);
    CHECK(proportional.window == 2);
    CHECK_NEAR(proportional.old_share, 26.0 / 32, 1e-12);

    PathDelay integral = path_delay(106, 32);
    CHECK(integral.window == 3);
    CHECK_NEAR(integral.old_share, 26.0 / 32, 1e-12);

    PathDelay shortest = path_delay(16, 32);
    CHECK(shortest.window == 1);
    CHECK_NEAR(shortest.old_share, 0.0, 1e-12);

    CHECK_THROWS(path_delay(15, 32));
    CHECK_THROWS(path_delay(74, 31));
}

// Linearised transfer

TEST(loop_first_order_bandwidth_known_answer) {
    // No latency past the window and Ki = 0: H = K / (z - 1 + K)
    LoopTiming timing{32, 16, 48};
    double detector_gain = 0.8, kp = 0.125, k = detector_gain * kp, a = 1 - k;
    double omega = std::acos((1 + a * a - 2 * k * k) / (2 * a));
    double corner_hz = omega / (2 * M_PI * 32 * ui_seconds);
    CHECK_NEAR(corner_hz, 1.0491e6, 1e3);

    CHECK_NEAR(std::abs(closed_loop({kp, 0}, timing, detector_gain, 1.0)), 1.0, 1e-9);
    CHECK_NEAR(std::abs(closed_loop({kp, 0}, timing, detector_gain, corner_hz)), 1 / std::sqrt(2.0), 1e-9);

    Complex z = 1.0 / z_inverse(3e6);
    CHECK_NEAR(std::abs(closed_loop({kp, 0}, timing, detector_gain, 3e6) - k / (z - a)), 0.0, 1e-12);

    TransferPeak peak = transfer_peak({kp, 0}, timing, detector_gain, 1e3, 3e7, 3000);
    CHECK_NEAR(peak.peaking_db, 0.0, 1e-5);
    CHECK_NEAR(peak.bandwidth_hz, corner_hz, 0.01 * corner_hz);
}

TEST(loop_whole_update_delay_known_answer) {
    // One more window at the old phase: H = K z^-2 / (1 - z^-1 + K z^-2)
    LoopTiming timing{32, 48, 80};
    double k = 0.1;
    for (double f : {2e5, 1e6, 4e6}) {
        Complex zi = z_inverse(f);
        Complex expected = k * zi * zi / (1.0 - zi + k * zi * zi);
        CHECK_NEAR(std::abs(closed_loop({0.125, 0}, timing, 0.8, f) - expected), 0.0, 1e-12);
    }
}

TEST(loop_counted_delays_known_answer) {
    // 74 UI lands 26 UI into the second window after the deciding one; the
    // integral path is one update behind
    LoopTiming timing;
    double kd = 0.8, kp = 3.0 / 32, ki = 1.0 / 1024;
    for (double f : {1e5, 1e6, 5e6}) {
        Complex zi = z_inverse(f);
        Complex land = zi * zi * (6.0 / 32 + 26.0 / 32 * zi);
        Complex loop = kd * (kp + ki * zi / (1.0 - zi)) * land / (1.0 - zi);
        CHECK_NEAR(std::abs(open_loop({kp, ki}, timing, kd, f) - loop), 0.0, 1e-12);
        CHECK_NEAR(std::abs(closed_loop({kp, ki}, timing, kd, f) - loop / (1.0 + loop)), 0.0, 1e-12);
    }
}

TEST(loop_bad_timing_fails) {
    CHECK_THROWS(closed_loop({0.125, 0}, LoopTiming{32, 74, 100}, 0.8, 1e6));
    CHECK_THROWS(closed_loop({0.125, 0}, LoopTiming{32, 74, 42}, 0.8, 1e6));
    CHECK_THROWS(closed_loop({0.125, 0}, LoopTiming{32, 74, 106}, 0.8, 0));
}

TEST(loop_sinusoid_detector_gain) {
    CHECK_NEAR(sinusoid_detector_gain(1.6), 0.7958, 1e-4);
    CHECK_THROWS(sinusoid_detector_gain(0));
}

TEST(loop_linear_simulation_matches_h) {
    // The same loop with a linear detector and an unrounded code, measured on
    // window means at the peak and above it
    LoopConfig config;
    config.gains = {3.0 / 32, 1.0 / 1024};
    config.detector = Detector::linear;
    config.linear_gain = 0.8;
    config.round_code = false;

    for (double f : {2e5, 1e6, 4e6}) {
        LoopInput input;
        input.offset_steps = 0.3;
        input.jitter_amplitude_steps = 0.2;
        input.jitter_frequency_hz = f;
        long settle = 6000, record = 3000;
        LoopRun run = run_loop(config, input, rest_state(config, 0.3), settle + record);

        double start = settle * 32.0;
        JitterRun out{f, 0.2, start, 32, window_means(run.sample_phase, settle * 32, 32)};
        JitterRun in{f, 0.2, start, 32, window_means(run.input_phase, settle * 32, 32)};
        Complex measured = jitter_transfer(out) / jitter_transfer(in);
        Complex expected = closed_loop(config.gains, config.timing, 0.8, f);
        CHECK_NEAR(std::abs(measured), std::abs(expected), 2e-3 * std::abs(expected));
        CHECK_NEAR(std::arg(measured / expected) * 180 / M_PI, 0.0, 0.2);
    }
}

// Update-level loop

TEST(loop_later_input_raises_code) {
    LoopConfig config;
    config.gains = {0.125, 1.0 / 4096};
    LoopInput input;
    input.offset_steps = 5.3;
    LoopRun run = run_loop(config, input, rest_state(config, 0), 600);
    CHECK(run.code.front() == 0);
    CHECK(run.code.back() >= 5 && run.code.back() <= 6);
    CHECK(run.decision.front() == 1);
}

TEST(loop_gains_off_the_fraction_grid_fail) {
    LoopConfig config;
    config.gains = {0.1, 0};
    CHECK_THROWS(rest_state(config, 0));
    config.gains = {0.125, 1.0 / 8192};
    config.fraction_bits = 12;
    CHECK_THROWS(rest_state(config, 0));
    config.fraction_bits = 14;
    rest_state(config, 0);
}

TEST(loop_phase_table_wraps_by_turns) {
    auto table = table_with_one_late_code();
    CHECK_NEAR(sample_phase_of_code(table, 10), 10.4, 1e-12);
    CHECK_NEAR(sample_phase_of_code(table, 74), 74.4, 1e-12);
    CHECK_NEAR(sample_phase_of_code(table, -54), -53.6, 1e-12);
    CHECK_NEAR(sample_phase_of_code(table, -1), -1, 1e-12);
    CHECK_NEAR(sample_phase_of_code({}, -7), -7, 1e-12);

    LoopConfig config;
    config.gains = {0.125, 0};
    config.phase_table = std::vector<double>(63, 0.0);
    CHECK_THROWS(rest_state(config, 0));
    config.phase_table = table;
    config.phase_table[3] = std::numeric_limits<double>::quiet_NaN();
    CHECK_THROWS(rest_state(config, 0));
}

// Limit cycle

TEST(loop_limit_cycle_against_prediction_for_whole_delays) {
    // Continuous phase, Ki = 0: period 2 (2n + 1) exactly, and the peak is
    // (n + 1/2) Kp give or take half a Kp for where the input sits on the
    // accumulator's grid
    for (int n = 0; n <= 3; ++n) {
        LoopConfig config;
        config.gains = {0.25, 0};
        config.round_code = false;
        config.timing = {32, 16 + 32 * n, 48 + 32 * n};

        LimitCyclePrediction prediction = predict_limit_cycle(config.gains, config.timing);
        CHECK(prediction.delay_updates == n);
        CHECK_NEAR(prediction.period_updates, 2.0 * (2 * n + 1), 1e-12);
        CHECK_NEAR(prediction.peak_steps, (n + 0.5) * 0.25, 1e-12);

        LimitCycle cycle = worst_limit_cycle(config, 8, 2000, 1000);
        CHECK_NEAR(cycle.period_updates, prediction.period_updates, 1e-9);
        CHECK(cycle.peak_steps >= prediction.peak_steps - 0.125 - 1e-9);
        CHECK(cycle.peak_steps <= prediction.peak_steps + 0.125 + 1e-9);
    }
}

TEST(loop_limit_cycle_counted_delays) {
    LoopConfig config;
    config.gains = {3.0 / 8, 0};
    LimitCyclePrediction prediction = predict_limit_cycle(config.gains, config.timing);
    CHECK(prediction.delay_updates == 2);
    CHECK_NEAR(prediction.period_updates, 10, 1e-12);
    CHECK_NEAR(prediction.rounded_peak_steps, 2, 1e-12);
    CHECK(prediction.rounded_codes == 4);

    // The rounded code reaches past one step but stays inside the bound
    LimitCycle cycle = worst_limit_cycle(config, 8, 2000, 1000);
    CHECK_NEAR(cycle.period_updates, 10, 1e-9);
    CHECK(cycle.peak_steps > 1.5 && cycle.peak_steps < prediction.rounded_peak_steps);
    CHECK(cycle.codes_visited <= prediction.rounded_codes);

    config.gains = {0.125, 0};
    prediction = predict_limit_cycle(config.gains, config.timing);
    CHECK_NEAR(prediction.rounded_peak_steps, 1, 1e-12);
    cycle = worst_limit_cycle(config, 8, 2000, 1000);
    CHECK(cycle.peak_steps > 0.9 && cycle.peak_steps < 1);
    CHECK(cycle.codes_visited == 2);
}

TEST(loop_limit_cycle_follows_the_phase_table) {
    // The input at 10.2 is bracketed by codes 9 (at 9) and 10 (at 10.4), so the
    // code toggles between them and the far one is 1.2 steps off
    LoopConfig config;
    config.gains = {0.125, 0};
    config.phase_table = table_with_one_late_code();
    LimitCycle cycle = limit_cycle(config, 10.2, 2000, 1000);
    CHECK_NEAR(cycle.peak_steps, 1.2, 1e-9);
    CHECK(cycle.codes_visited == 2);

    config.phase_table.clear();
    CHECK_NEAR(limit_cycle(config, 10.2, 2000, 1000).peak_steps, 0.8, 1e-9);
}

// Frequency offset

TEST(loop_integral_carries_300_ppm) {
    // 300 ppm of 32 steps a UI over 32 UI is 0.3072 step per update
    LoopConfig acquisition, tracking;
    acquisition.gains = {3.0 / 8, 1.0 / 256};
    tracking.gains = {0.125, 1.0 / 4096};

    FrequencyHold late = hold_frequency(acquisition, tracking, 300, 1000, 200000, 4);
    FrequencyHold early = hold_frequency(acquisition, tracking, -300, 1000, 200000, 4);
    CHECK(late.held && early.held);
    CHECK_NEAR(late.mean_integral, 0.3072, 2e-3);
    CHECK_NEAR(early.mean_integral, -0.3072, 2e-3);
}

TEST(loop_saturated_integral_loses_300_ppm) {
    // Kp plus the integral limit falls short of 0.3072 step per update
    LoopConfig acquisition, tracking;
    acquisition.gains = {3.0 / 8, 1.0 / 256};
    tracking.gains = {0.125, 1.0 / 4096};
    acquisition.integral_limit = tracking.integral_limit = 0.125;
    FrequencyHold hold = hold_frequency(acquisition, tracking, 300, 1000, 200000, 4);
    CHECK(!hold.held);
    CHECK(hold.peak_error_steps > 100);
}

// Random jitter

TEST(loop_random_jitter_is_seeded_and_dithers_the_code) {
    LoopConfig config;
    config.gains = {0.125, 1.0 / 4096};
    LoopInput input;
    input.offset_steps = 10.3;
    input.random_jitter_steps = 1.0;

    LoopRun first = run_loop(config, input, rest_state(config, 10.3), 20000);
    LoopRun again = run_loop(config, input, rest_state(config, 10.3), 20000);
    CHECK(first.code == again.code);
    input.seed = 2;
    CHECK(run_loop(config, input, rest_state(config, 10.3), 20000).code != first.code);

    // Dithered, the mean phase settles near the input. The window's sign is
    // not linear in the error, so it balances 0.13 step late here.
    double sum = 0;
    for (std::size_t i = 2000 * 32; i < first.sample_phase.size(); ++i) sum += first.sample_phase[i];
    CHECK_NEAR(sum / (first.sample_phase.size() - 2000 * 32), 10.43, 0.03);
    CHECK_NEAR(first.input_phase.back(), 10.3, 1e-12);
}
