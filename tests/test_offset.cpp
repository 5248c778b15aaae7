#include <cmath>
#include <string>
#include <vector>

#include "../offset/offset_measure.hpp"
#include "check.hpp"
#include "spice.hpp"

using namespace jaspra;
using namespace jaspra::offset;

namespace {

std::string case_text(const std::string& name) { return read_text("tests/cases/" + name); }

// A latch that switches at switching_point: after the common-mode transient
// the regeneration differential grows as exp(t / 15 ps) in proportion to the
// input beyond the switching point, and saturates at 1.8 V. The bump is the
// same in every trace, as the evaluation's common-mode kick is.
Trace latch(double input, double switching_point, double bump, double width = 8e-12) {
    Trace trace;
    trace.input = input;
    for (int i = 0; i <= 400; ++i) {
        double t = i * 1e-12;
        double growth = t < 60e-12 ? 0 : 20 * (std::exp((t - 60e-12) / 15e-12) - 1);
        double early = bump * std::exp(-std::pow((t - 40e-12) / width, 2));
        trace.time.push_back(t);
        trace.regen.push_back(1.8 * std::tanh((growth * (input - switching_point) + early) / 1.8));
    }
    return trace;
}

std::vector<SlicerFigures> figures(const std::vector<double>& residual, const std::vector<double>& up,
                                   const std::vector<double>& down) {
    std::vector<SlicerFigures> slicers(residual.size());
    for (std::size_t n = 0; n < residual.size(); ++n) slicers[n] = {residual[n], up[n], down[n]};
    return slicers;
}

}  // namespace

TEST(offset_switching_point_known_answer) {
    // inputs 12 mV apart, as in the widest ramps, and 2 mV apart
    CHECK_NEAR(switching_point(latch(-8e-3, -3.7e-3, 0), latch(4e-3, -3.7e-3, 0), 0.05, 0.5), -3.7e-3, 2e-5);
    CHECK_NEAR(switching_point(latch(1.0e-3, 2.4e-3, 0), latch(3.0e-3, 2.4e-3, 0), 0.05, 0.5), 2.4e-3, 2e-5);
}

TEST(offset_switching_point_waits_for_opposite_signs) {
    // the bump lifts both traces through the read-out level with one sign
    Trace low = latch(-8e-3, -3.7e-3, 0.08), high = latch(4e-3, -3.7e-3, 0.08);
    CHECK(trace_at(low, 40e-12) > 0.05 && trace_at(high, 40e-12) > 0.05);
    CHECK_NEAR(switching_point(low, high, 0.05, 0.5), -3.7e-3, 1e-4);
}

TEST(offset_switching_point_next_to_a_decision) {
    // A slow bump keeps the trace next to the switching point on the wrong side
    // until the other one saturates, so the nearer input is the answer.
    Trace low = latch(-3.701e-3, -3.7e-3, 0.08, 60e-12), high = latch(4e-3, -3.7e-3, 0.08, 60e-12);
    CHECK_NEAR(switching_point(low, high, 0.05, 0.5), -3.701e-3, 1e-12);
    Trace far_low = latch(-11e-3, -3.7e-3, -0.08, 60e-12), near_high = latch(-3.699e-3, -3.7e-3, -0.08, 60e-12);
    CHECK_NEAR(switching_point(far_low, near_high, 0.05, 0.5), -3.699e-3, 1e-12);
}

TEST(offset_switching_point_rejects_swapped_or_unbracketed_traces) {
    Trace low = latch(-8e-3, -3.7e-3, 0), high = latch(4e-3, -3.7e-3, 0);
    CHECK_THROWS(switching_point(high, low, 0.05, 0.5));
    CHECK_THROWS(switching_point(low, latch(-6e-3, -3.7e-3, 0), 0.05, 0.5));
    Trace late = latch(4e-3, -3.7e-3, 0);
    late.input = -9e-3;
    CHECK_THROWS(switching_point(low, late, 0.05, 0.5));
}

TEST(offset_decision_needs_a_clean_settled_trace) {
    CHECK(decision(latch(1e-3, 0, 0), 0.5, "high") == 1);
    CHECK(decision(latch(-1e-3, 0, 0), 0.5, "low") == 0);

    Trace undecided = latch(0, 0, 0);
    CHECK_THROWS(decision(undecided, 0.5, "undecided"));
    Trace garbled = latch(1e-3, 0, 0);
    garbled.regen[200] = NAN;
    CHECK_THROWS(decision(garbled, 0.5, "garbled"));
    Trace backwards = latch(1e-3, 0, 0);
    std::swap(backwards.time[10], backwards.time[11]);
    CHECK_THROWS(decision(backwards, 0.5, "backwards"));
    Trace ragged = latch(1e-3, 0, 0);
    ragged.regen.pop_back();
    CHECK_THROWS(decision(ragged, 0.5, "ragged"));
    CHECK_THROWS(decision(Trace{}, 0.5, "empty"));
}

TEST(offset_slow_decision_is_undecided) {
    // the model latch grows 1e11 times in 400 ps, so a decision 0.5 pV from
    // its switching point is still under 0.15 V at the end of the trace
    Trace slow = latch(5e-13, 0, 0);
    CHECK(std::fabs(slow.regen.back()) < 0.15);
    CHECK(classify(slow, 0.15, "slow") == undecided);
    CHECK(classify(latch(-1e-3, 0, 0), 0.15, "low") == 0);
    CHECK(classify(latch(1e-3, 0, 0), 0.15, "high") == 1);
    Trace garbled = latch(1e-3, 0, 0);
    garbled.time[5] = NAN;
    CHECK_THROWS(classify(garbled, 0.15, "garbled"));
}

TEST(offset_bracket_finds_the_rise_in_any_order) {
    std::vector<double> inputs = {0.004, -0.012, 0.020, -0.004, 0.012};
    std::vector<int> decisions = {0, 0, 1, 0, 1};
    std::size_t low = 99, high = 99;
    CHECK(bracket(inputs, decisions, low, high));
    CHECK(low == 0 && high == 4);

    CHECK(!bracket(inputs, std::vector<int>(5, 0), low, high));
    CHECK(!bracket(inputs, std::vector<int>(5, 1), low, high));
    CHECK_THROWS(bracket(inputs, std::vector<int>{1, 0, 0, 0, 1}, low, high));
    CHECK_THROWS(bracket(inputs, std::vector<int>{0, 0, 1}, low, high));
}

TEST(offset_trim_code_sign) {
    CHECK(signed_code(32 | 5) == 5);
    CHECK(signed_code(5) == -5);
    CHECK(signed_code(32) == 0 && signed_code(0) == 0);
    CHECK(trim_bits(31) == 63 && trim_bits(-31) == 31 && trim_bits(0) == 0);
    for (int code = -31; code <= 31; ++code) CHECK(signed_code(trim_bits(code)) == code);
    CHECK_THROWS(signed_code(64));
    CHECK_THROWS(trim_bits(32));
}

TEST(offset_trim_model_interpolates) {
    TrimModel model;
    CHECK_THROWS(model.at(0));
    model.points = {{-31, 0.070}, {0, 0.010}, {4, 0.001}, {5, -0.0014}, {31, -0.060}};
    CHECK_NEAR(model.at(0), 0.010, 1e-15);
    CHECK_NEAR(model.at(2), 0.0055, 1e-12);
    CHECK_NEAR(model.at(5), -0.0014, 1e-15);
    CHECK_NEAR(model.at(18), -0.0307, 1e-12);
    CHECK_NEAR(model.at(-31), 0.070, 1e-15);
}

TEST(offset_worst_residual_in_both_orders) {
    std::vector<double> trims(8, 0.07);
    std::vector<double> residual = {0.0012, -0.0046, 0.0030, 0.0001, -0.0020, 0.0045, 0.0, -0.0008};
    CHECK_NEAR(worst_residual(figures(residual, trims, trims)), 0.0046, 1e-12);
    std::swap(residual[1], residual[5]);
    CHECK_NEAR(worst_residual(figures(residual, trims, trims)), 0.0046, 1e-12);
    std::reverse(residual.begin(), residual.end());
    CHECK_NEAR(worst_residual(figures(residual, trims, trims)), 0.0046, 1e-12);
}

TEST(offset_trim_range_takes_the_smaller_sign) {
    std::vector<double> zero(8, 0);
    std::vector<double> up = {0.070, 0.068, 0.071, 0.069, 0.072, 0.070, 0.066, 0.070};
    std::vector<double> down = {0.071, 0.069, 0.064, 0.070, 0.070, 0.071, 0.067, 0.069};
    CHECK_NEAR(smallest_trim_range(figures(zero, up, down)), 0.064, 1e-12);
    CHECK_NEAR(smallest_trim_range(figures(zero, down, up)), 0.064, 1e-12);
    down[2] = 0.069;
    CHECK_NEAR(smallest_trim_range(figures(zero, up, down)), 0.066, 1e-12);
    up[3] = -0.010;
    CHECK_NEAR(smallest_trim_range(figures(zero, up, down)), 0.0, 1e-12);
}

TEST(offset_figures_reject_bad_input) {
    std::vector<double> ok(8, 0.001);
    CHECK_THROWS(worst_residual(figures(std::vector<double>(7, 0.001), std::vector<double>(7, 0.07), std::vector<double>(7, 0.07))));
    auto garbled = figures(ok, ok, ok);
    garbled[4].residual = NAN;
    CHECK_THROWS(worst_residual(garbled));
    CHECK_THROWS(smallest_trim_range(garbled));
}

TEST(offset_calibration_output_known_answer) {
    Calibration result = parse_calibration(case_text("offset_harness_good.txt"));
    CHECK(result.trims[0] == 40 && signed_code(result.trims[0]) == 8);
    CHECK(signed_code(result.trims[1]) == -5);
    CHECK(result.trims[7] == 63);
    CHECK(result.cycles == 152 && result.status == 3 && result.flagged == 0);
}

TEST(offset_calibration_output_must_be_whole) {
    CHECK_THROWS(parse_calibration(case_text("offset_harness_missing.txt")));
    CHECK_THROWS(parse_calibration(case_text("offset_harness_garbled.txt")));
    CHECK_THROWS(parse_calibration(case_text("offset_harness_range.txt")));
    CHECK_THROWS(parse_calibration(case_text("offset_harness_empty.txt")));
    CHECK_THROWS(parse_calibration(case_text("offset_harness_good.txt") + "trim2 = 32\n"));
    CHECK_THROWS(case_text("offset_harness_absent.txt"));
}

TEST(offset_harness_input_round_trip) {
    HarnessInput input = parse_harness_input(case_text("offset_model_good.txt"));
    CHECK_NEAR(input.noise, 0.0015, 1e-15);
    CHECK(input.seed == 7);
    CHECK(input.models[1].points.size() == 5);
    CHECK_NEAR(input.models[1].at(-8), -0.0012, 1e-15);

    HarnessInput again = parse_harness_input(format_harness_input(input));
    CHECK(again.seed == 7);
    for (int n = 0; n < slicer_count; ++n) CHECK(again.models[n].points == input.models[n].points);
}

TEST(offset_harness_input_must_be_whole) {
    CHECK_THROWS(parse_harness_input(case_text("offset_model_garbled.txt")));
    CHECK_THROWS(parse_harness_input(case_text("offset_model_no_noise.txt")));
    CHECK_THROWS(parse_harness_input(case_text("offset_model_one_point.txt")));
    CHECK_THROWS(parse_harness_input(""));
}

TEST(offset_eye_mean_over_a_period) {
    // a 16 mV/ns ramp with a kick of +-3 mV every 250 ps, which averages out
    Trace eye;
    for (int i = 0; i <= 4000; ++i) {
        double t = i * 1e-12;
        eye.time.push_back(t);
        eye.regen.push_back(16e-3 * t * 1e9 + 3e-3 * std::sin(2 * M_PI * t / 250e-12));
    }
    CHECK_NEAR(trace_mean(eye, 1.0e-9, 2.0e-9), 16e-3 * 1.5, 1e-6);
    CHECK_NEAR(trace_mean(eye, 2.025e-9, 3.025e-9), 16e-3 * 2.525, 1e-6);
    CHECK_THROWS(trace_mean(eye, 3.5e-9, 4.5e-9));
    CHECK_THROWS(trace_mean(eye, 2e-9, 1e-9));
}

TEST(offset_settle_after_a_jump) {
    // 0.1 ns jumps through a 0.2 ns pole leave 78.7 % of themselves, and we
    // wait for that tail and the ramp's lag to fall under 1 mV
    CHECK_NEAR(settle_after(0.140, 0), 0.2e-9 * std::log(0.787 * 140), 1e-12);
    CHECK_NEAR(settle_after(-0.140, 16e6), 0.2e-9 * std::log(0.787 * 140 + 3.2), 1e-12);
    CHECK_NEAR(settle_after(0.010, 4e6), 0.2e-9 * std::log(0.787 * 10 + 0.8), 1e-12);
    CHECK(settle_after(0, 4e6) == 0);
    CHECK(settle_after(0.001, 0) == 0);
    CHECK_THROWS(settle_after(NAN, 16e6));
    CHECK_THROWS(settle_after(0.01, -1));
}

TEST(offset_decision_counts_after_the_settling) {
    Segment segment;
    segment.start = 1.1e-9;
    segment.used_from = 1.6e-9;
    // periods centred 25 ps after the edge
    CHECK(!counts(segment, 2.070e-9, 25e-12));
    CHECK(counts(segment, 2.080e-9, 25e-12));
    CHECK(counts(segment, 9.0e-9, 25e-12));
}

TEST(offset_first_counted_edge_known_answer) {
    // edges at 0.225 + k ns, counted once their period starts at 0.6 ns
    CHECK_NEAR(first_counted_edge(0.225e-9, 0.6e-9, 25e-12), 1.225e-9, 1e-15);
    CHECK_NEAR(first_counted_edge(0.975e-9, 0.6e-9, 25e-12), 1.975e-9, 1e-15);
    // an edge exactly at the limit counts
    CHECK_NEAR(first_counted_edge(0.475e-9, 1.0e-9, 25e-12), 1.475e-9, 1e-15);
    CHECK_NEAR(first_counted_edge(0.475e-9, 1.001e-9, 25e-12), 2.475e-9, 1e-15);
}

TEST(offset_jump_puts_every_first_decision_under_its_point) {
    std::vector<double> offsets = {0.225e-9, 0.725e-9, 0.475e-9, 0.975e-9};
    std::vector<double> below = {0.010, 0.020, NAN, 0.004};

    // from rest: no jump, only the opening
    Segment rest = plan_jump(-jump_time, NAN, below, offsets, 16e6, 0.6e-9, 25e-12);
    CHECK_NEAR(rest.start, 0, 1e-18);
    CHECK_NEAR(rest.used_from, 0.6e-9, 1e-18);
    // the slicer on 0.975 ns decides first at 1.975 ns, 2 ns into the ramp
    CHECK_NEAR(rest.first, 0.004 - 16e6 * 2.0e-9, 1e-12);
    for (std::size_t n = 0; n < below.size(); ++n) {
        if (std::isnan(below[n])) continue;
        double edge = first_counted_edge(offsets[n], rest.used_from, 25e-12);
        CHECK(counts(rest, edge, 25e-12));
        CHECK(rest.at(edge + 25e-12) <= below[n] + 1e-12);
    }

    // a long jump waits for its own tail, longer than the floor
    Segment far = plan_jump(10.3e-9, 0.150, below, offsets, 16e6, 0.4e-9, 25e-12);
    CHECK_NEAR(far.start, 10.4e-9, 1e-18);
    double wait = far.used_from - far.start;
    CHECK(wait > 0.4e-9);
    CHECK(wait + 1e-15 >= settle_after(far.first - 0.150, 16e6));
    for (std::size_t n = 0; n < below.size(); ++n) {
        if (std::isnan(below[n])) continue;
        CHECK(far.at(first_counted_edge(offsets[n], far.used_from, 25e-12) + 25e-12) <= below[n] + 1e-12);
    }

    // a short jump keeps the floor
    Segment near = plan_jump(10.3e-9, -0.010, below, offsets, 4e6, 1.0e-9, 25e-12);
    CHECK_NEAR(near.used_from - near.start, 1.0e-9, 1e-18);

    CHECK_THROWS(plan_jump(0, 0, std::vector<double>(4, NAN), offsets, 16e6, 0.4e-9, 25e-12));
    CHECK_THROWS(plan_jump(0, 0, below, std::vector<double>(3, 0.2e-9), 16e6, 0.4e-9, 25e-12));
    CHECK_THROWS(plan_jump(0, 0, below, offsets, 0, 0.4e-9, 25e-12));
}

TEST(offset_rising_edges_known_answer) {
    // 1 GHz, 0 to 1.8 V with 50 ps edges rising from 0.2 ns
    std::vector<double> time, clock;
    for (int i = 0; i <= 3000; ++i) {
        double t = i * 1e-12, phase = std::fmod(t - 0.2e-9 + 1e-9, 1e-9);
        double v = phase < 50e-12 ? 1.8 * phase / 50e-12 : phase < 500e-12 ? 1.8 : phase < 550e-12 ? 1.8 * (1 - (phase - 500e-12) / 50e-12) : 0;
        time.push_back(t);
        clock.push_back(v);
    }
    auto edges = rising_edges(time, clock, 0.9);
    CHECK(edges.size() == 3);
    CHECK_NEAR(edges[0], 0.225e-9, 1e-13);
    CHECK_NEAR(edges[2], 2.225e-9, 1e-13);

    // a falling edge is not a rising one
    for (double& v : clock) v = 1.8 - v;
    edges = rising_edges(time, clock, 0.9);
    CHECK(edges.size() == 3);
    CHECK_NEAR(edges[0], 0.725e-9, 1e-13);

    clock[100] = NAN;
    CHECK_THROWS(rising_edges(time, clock, 0.9));
    CHECK_THROWS(rising_edges(time, std::vector<double>(10, 0), 0.9));
}

TEST(offset_code_near_zero_picks_the_unmeasured_neighbour) {
    // 2.2 mV a code from +10 mV at code 0: zero between 4 (+1.2) and 5 (-1.0)
    TrimModel model;
    model.points = {{-31, 0.0782}, {0, 0.010}, {31, -0.0582}};
    CHECK(code_near_zero(model) == 5);
    CHECK(noiseless_code(model) == 4);

    // once 5 is measured, 4 is next
    model.points[5] = -0.0011;
    CHECK(code_near_zero(model) == 4);

    // a negative slicer ends one code nearer zero than its last high reading
    TrimModel negative;
    negative.points = {{-31, 0.0582}, {0, -0.010}, {31, -0.0782}};
    CHECK(code_near_zero(negative) == -5);
    CHECK(noiseless_code(negative) == -4);

    // beyond full scale both neighbours are measured
    TrimModel out_of_range;
    out_of_range.points = {{-31, 0.120}, {0, 0.090}, {31, 0.020}};
    CHECK(code_near_zero(out_of_range) == full_scale + 1);
    CHECK(noiseless_code(out_of_range) == 31);
}
