// The clean lane that the AMI library's tests and test inputs share
#pragma once
#include <cmath>
#include <string>
#include <vector>

#include "analog.hpp"

namespace jaspra::ami_tests {

using namespace jaspra::model;

constexpr int per_ui = 64;

// The model test's clean lane: slicer offsets of a 12 mV draw, 2.35 mV trim
// steps, 14 mV DAC steps and an interpolator of exactly one step a code
inline Parameters clean_corner(const std::string& corner) {
    Parameters p;
    p.corner = corner;
    for (int c = 0; c < pi_codes; ++c) p.pi_delay[c] = 200e-12 + c * pi_step;
    for (int c = 0; c < dac_codes; ++c) p.dac_volts[c] = c * 0.014;
    p.trim_up = p.trim_down = 2.35e-3;
    p.offset = {9.4e-3, -13.1e-3, 4.2e-3, -6.7e-3, 16.8e-3, -2.5e-3, 11.3e-3, -19.2e-3};
    p.ctle_noise_rms = 0.5e-3;
    p.slicer_noise_rms = 0.5e-3;
    return p;
}

// CTLE pulses of one UI: flat at gain, or through one pole of tau
inline Pulse rect_ctle(double gain, int uis) {
    Pulse pulse;
    pulse.step = ui / per_ui;
    for (int i = 0; i <= uis * per_ui; ++i) pulse.volts.push_back(i < per_ui ? gain : 0.0);
    return pulse;
}

inline Pulse pole_ctle(double gain, double tau, int uis) {
    Pulse pulse;
    pulse.step = ui / per_ui;
    for (int i = 0; i <= uis * per_ui; ++i) {
        double t = i * pulse.step;
        double rise = 1 - std::exp(-t / tau);
        double fall = t > ui ? 1 - std::exp(-(t - ui) / tau) : 0.0;
        pulse.volts.push_back(gain * (rise - fall));
    }
    return pulse;
}

// A pulse two UI wide peaking at peak, delay_samples after launch
inline std::vector<double> triangle(double peak, int delay_samples, int uis) {
    std::vector<double> volts(uis * per_ui + 1, 0.0);
    for (int i = 0; i <= 2 * per_ui; ++i)
        if (delay_samples + i < static_cast<int>(volts.size()))
            volts[delay_samples + i] = peak * (per_ui - std::abs(i - per_ui)) / per_ui;
    return volts;
}

}  // namespace jaspra::ami_tests
