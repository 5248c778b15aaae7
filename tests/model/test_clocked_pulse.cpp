// Known answers for the pulse of a clocked step
#include <algorithm>
#include <cmath>
#include <vector>

#include "analog.hpp"
#include "blocks.hpp"
#include "check.hpp"

using namespace jaspra::model;

namespace {

constexpr double launch = 2e-9;
constexpr double height = 0.3;

// Ripple of period UI/2 like the clocked slicers' kicks: a 1.2 mV sawtooth
// that drops at every clock edge, present before and after the step
double ripple(double t) {
    double phase = std::fmod(t + 100.5e-12, ui / 2) / (ui / 2);
    return 1.2e-3 * phase;
}

// First-order step of tau = UI on the ripple; the pulse peaks one UI after
// launch at A (1 - 1/e) and is A (1 - 1/e) / e one UI later
double ideal_pulse(double t) {
    auto step = [](double x) { return x > 0 ? height * (1 - std::exp(-x / ui)) : 0.0; };
    return step(t) - step(t - ui);
}

void clocked_step(std::vector<double>& time, std::vector<double>& volts, double sign, bool rippled = true) {
    for (double t = 0; t <= 8e-9; t += 1e-12) {
        time.push_back(t);
        double x = t - launch;
        volts.push_back(0.05 + (rippled ? ripple(t) : 0.0) + sign * (x > 0 ? height * (1 - std::exp(-x / ui)) : 0.0));
    }
}

}  // namespace

TEST(model_clocked_pulse_cancels_the_ripple) {
    std::vector<double> time, volts;
    clocked_step(time, volts, 1);
    Pulse pulse = clocked_pulse(time, volts, launch, 4e-9);
    double peak = height * (1 - std::exp(-1.0));
    CHECK_NEAR(pulse.at(ui), peak, 1e-4);
    CHECK_NEAR(pulse.at(2 * ui), peak / std::exp(1.0), 1e-4);
    CHECK_NEAR(pulse.end(), 4e-9, 1e-15);

    // The first UI carries no ripple. A baseline held from launch would
    // leave the ripple less its value at launch there, about 0.7 mV.
    double clocked_worst = 0, flat_worst = 0;
    for (double t = 0; t < ui; t += ui / 64) {
        clocked_worst = std::max(clocked_worst, std::fabs(pulse.at(t) - ideal_pulse(t)));
        flat_worst = std::max(flat_worst, std::fabs(ripple(launch + t) - ripple(launch)));
    }
    CHECK(clocked_worst < 2e-5);
    CHECK(flat_worst > 0.6e-3);

    // a falling step gives the same pulse with its sign
    std::vector<double> time_down, volts_down;
    clocked_step(time_down, volts_down, -1);
    Pulse down = clocked_pulse(time_down, volts_down, launch, 4e-9);
    CHECK_NEAR(down.at(ui), -peak, 1e-4);
    CHECK_NEAR(down.at(ui / 4), -ideal_pulse(ui / 4), 2e-5);
}

TEST(model_clocked_pulse_of_a_first_order_step) {
    // tau = UI without ripple: the pulse is zero at launch, peaks one UI
    // after it at A (1 - 1/e), and two UI after launch it is A (1 - 1/e) / e
    std::vector<double> time, volts;
    clocked_step(time, volts, 1, false);
    Pulse pulse = clocked_pulse(time, volts, launch, 4e-9);
    double peak = height * (1 - std::exp(-1.0));
    CHECK_NEAR(pulse.at(ui), peak, 1e-4);
    CHECK_NEAR(pulse.at(2 * ui), peak / std::exp(1.0), 1e-4);
    CHECK_NEAR(pulse.at(0), 0.0, 1e-9);
}

TEST(model_clocked_pulse_refuses_bad_steps) {
    std::vector<double> time, volts;
    clocked_step(time, volts, 1);

    std::vector<double> backwards = time;
    std::swap(backwards[100], backwards[101]);
    CHECK_THROWS(clocked_pulse(backwards, volts, launch, 4e-9));
    std::vector<double> broken = volts;
    broken[3000] = std::nan("");
    CHECK_THROWS(clocked_pulse(time, broken, launch, 4e-9));
    CHECK_THROWS(clocked_pulse(time, std::vector<double>(volts.begin(), volts.end() - 1), launch, 4e-9));
    CHECK_THROWS(clocked_pulse({}, {}, launch, 4e-9));

    // the span runs past the end, or the step starts less than one UI into the waveform
    CHECK_THROWS(clocked_pulse(time, volts, launch, 6.5e-9));
    CHECK_THROWS(clocked_pulse(time, volts, launch, 7e-9));
    CHECK_THROWS(clocked_pulse(time, volts, ui / 2, 4e-9));
    CHECK_THROWS(clocked_pulse(time, volts, launch, ui));
}
