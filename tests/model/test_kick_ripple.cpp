// Known answers for taking the slicers' kick ripple out of a clocked pulse
#include <cmath>
#include <vector>

#include "blocks.hpp"
#include "check.hpp"

using namespace jaspra::model;

namespace {

constexpr int per_ui = 64;
constexpr double two_pi = 6.283185307179586;

// One-pole step of gain 0.8 with a kick ripple that starts one clock edge
// (120 ps) after launch: a UI/2 tone and a smaller UI tone
double smooth_step(double t) { return t <= 0 ? 0.0 : 0.8 * (1 - std::exp(-t / 80e-12)); }
double ripple(double t, double size) {
    if (t < 120e-12) return 0;
    return size * (std::sin(two_pi * t / (ui / 2) + 0.3) + 0.4 * std::cos(two_pi * t / ui));
}

Pulse pulse_of(double size, int uis) {
    Pulse pulse;
    pulse.step = ui / per_ui;
    for (int i = 0; i <= uis * per_ui; ++i) {
        double t = i * pulse.step;
        double now = smooth_step(t) + ripple(t, size);
        double before = smooth_step(t - ui) + ripple(t - ui, size);
        pulse.volts.push_back(now - before);
    }
    return pulse;
}

std::vector<double> step_of(const Pulse& pulse) {
    std::vector<double> step(pulse.volts.size());
    for (std::size_t i = 0; i < step.size(); ++i) step[i] = pulse.volts[i] + (i >= per_ui ? step[i - per_ui] : 0.0);
    return step;
}

}  // namespace

TEST(kick_ripple_leaves_the_step_of_the_front_end) {
    for (double size : {0.02, -0.01}) {
        Pulse raw = pulse_of(size, 34);
        std::vector<double> before = step_of(raw);
        // the ripple stays in the raw step for ever
        CHECK(std::fabs(before.back() - 0.8) > 0.5 * std::fabs(size));

        std::vector<double> after = step_of(without_kick_ripple(raw));
        for (std::size_t i = per_ui; i < after.size(); ++i)
            CHECK_NEAR(after[i], smooth_step(i * raw.step), 1e-9);
    }
}

TEST(kick_ripple_leaves_a_clean_pulse_alone) {
    Pulse raw = pulse_of(0, 34);
    Pulse clean = without_kick_ripple(raw);
    for (std::size_t i = 0; i < raw.volts.size(); ++i) CHECK_NEAR(clean.volts[i], raw.volts[i], 1e-12);
}

TEST(kick_ripple_needs_a_long_pulse_on_the_grid) {
    bool short_refused = false, grid_refused = false;
    try {
        without_kick_ripple(pulse_of(0.02, 9));
    } catch (const std::exception&) {
        short_refused = true;
    }
    Pulse odd = pulse_of(0.02, 34);
    odd.step = ui / 63.5;
    try {
        without_kick_ripple(odd);
    } catch (const std::exception&) {
        grid_refused = true;
    }
    CHECK(short_refused);
    CHECK(grid_refused);
}
