// Known answers for the model agreement figure
#include <cmath>
#include <vector>

#include "agreement.hpp"
#include "check.hpp"

using namespace jaspra;

TEST(agreement_unequal_eyes_both_orders) {
    // the transistor eye is the reference, so swapping the two changes the answer
    CHECK_NEAR(eye_model_error_pct(30e-3, 25e-3), 20.0, 1e-9);
    CHECK_NEAR(eye_model_error_pct(25e-3, 30e-3), 100.0 / 6, 1e-9);
    CHECK_NEAR(eye_model_error_pct(50e-3, 25e-3), 100.0, 1e-9);
    CHECK_NEAR(eye_model_error_pct(25e-3, 50e-3), 50.0, 1e-9);
    CHECK_NEAR(eye_model_error_pct(42e-3, 42e-3), 0.0, 1e-12);
}

TEST(agreement_closed_model_eye_counts_in_full) {
    CHECK_NEAR(eye_model_error_pct(-10e-3, 25e-3), 140.0, 1e-9);
    CHECK_NEAR(eye_model_error_pct(0.0, 25e-3), 100.0, 1e-9);
}

TEST(agreement_fails_on_a_closed_transistor_eye) {
    CHECK_THROWS(eye_model_error_pct(30e-3, 0.0));
    CHECK_THROWS(eye_model_error_pct(30e-3, -5e-3));
    CHECK_THROWS(eye_model_error_pct(-30e-3, -25e-3));
    CHECK_THROWS(eye_model_error_pct(30e-3, NAN));
    CHECK_THROWS(eye_model_error_pct(NAN, 25e-3));
    CHECK_THROWS(eye_model_error_pct(INFINITY, 25e-3));
}

TEST(pulse_peak_time_of_a_triangle) {
    // rises to 0.3 V at point 37, 10 ps a point from -50 ps
    std::vector<double> volts;
    for (int i = 0; i < 100; ++i) volts.push_back(0.3 - 0.01 * std::fabs(i - 37.0));
    CHECK_NEAR(pulse_peak_time(volts, -50e-12, 10e-12), 320e-12, 1e-15);

    // a later, lower bump and an undershoot do not move it
    volts[80] = 0.29;
    volts[20] = -0.5;
    CHECK_NEAR(pulse_peak_time(volts, 0.0, 10e-12), 370e-12, 1e-15);
}

TEST(pulse_peak_time_tie_goes_to_the_earlier_point) {
    CHECK_NEAR(pulse_peak_time({0.0, 0.2, 0.1, 0.2, 0.0}, 0.0, 1e-12), 1e-12, 1e-18);
    CHECK_NEAR(pulse_peak_time({0.0, 0.1, 0.2, 0.2, 0.0}, 0.0, 1e-12), 2e-12, 1e-18);
}

TEST(pulse_peak_time_refuses_bad_tables) {
    CHECK_THROWS(pulse_peak_time({}, 0.0, 1e-12));
    CHECK_THROWS(pulse_peak_time({0.1, NAN, 0.2}, 0.0, 1e-12));
    CHECK_THROWS(pulse_peak_time({-0.1, -0.2, 0.0}, 0.0, 1e-12));
    CHECK_THROWS(pulse_peak_time({0.1, 0.2}, 0.0, 0.0));
    CHECK_THROWS(pulse_peak_time({0.1, 0.2}, 0.0, -1e-12));
}

TEST(edge_offset_late_and_early_clocks) {
    // ck0b every nanosecond from 835 ps, model instant 800 ps
    std::vector<double> edges;
    for (int k = 10; k < 20; ++k) edges.push_back(835e-12 + k * 1e-9);
    CHECK_NEAR(edge_offset(edges, 800e-12, 1e-9), 35e-12, 1e-16);
    CHECK_NEAR(edge_offset(edges, 870e-12, 1e-9), -35e-12, 1e-16);

    // the instant may name any period
    CHECK_NEAR(edge_offset(edges, 800e-12 + 7e-9, 1e-9), 35e-12, 1e-16);

    // a clock half a period away from its instant, as when two slices share a code
    CHECK_NEAR(std::fabs(edge_offset(edges, 335e-12, 1e-9)), 500e-12, 1e-15);
}

TEST(edge_offset_averages_jitter) {
    CHECK_NEAR(edge_offset({1.010e-9, 2.030e-9, 2.990e-9}, 0.0, 1e-9), 10e-12, 1e-16);

    // edges scattered about half a period off stay together
    CHECK_NEAR(edge_offset({1.498e-9, 2.502e-9, 3.499e-9, 4.503e-9}, 0.0, 1e-9), 500.5e-12, 1e-16);
}

TEST(edge_offset_refuses_bad_input) {
    CHECK_THROWS(edge_offset({}, 0.0, 1e-9));
    CHECK_THROWS(edge_offset({1e-9, NAN}, 0.0, 1e-9));
    CHECK_THROWS(edge_offset({1e-9}, 0.0, 0.0));
}
