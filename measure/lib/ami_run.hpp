// What the AMI library reported through its driver, matched to the symbols sent
#pragma once
#include <map>
#include <string>
#include <vector>

#include "eye.hpp"

namespace jaspra {

// The driver's output: the data samples (time in the host's waveform,
// noise-free eye-node volts, decided level) and the last figures it gave
struct AmiRun {
    std::vector<double> times, values;
    std::vector<int> levels;
    std::map<std::string, long long> figures;  // windows, lock, lock_cycle, pi_code, dac_code, dwell_code
    std::string init;
};

// Throws on a missing file, an unknown or garbled line, or a level that is
// not -3, -1, 1, 3 or 0 (a thermometer bubble)
AmiRun read_ami_run(const std::string& path);

// Eyes over sent symbols 0 .. sent.size() - 1 of a waveform whose symbol 0
// is launched run_in UI in: a sample at t belongs to symbol
// round((t - peak) / ui) - run_in, where peak is the victim pulse's peak
// after launch. Throws unless each of those symbols has exactly one sample.
struct AmiEye {
    Eyes eyes{};
    int errors = 0;  // decided level against the level sent
    std::vector<double> values;
};
AmiEye ami_eye(const AmiRun& run, const std::vector<int>& sent, double peak, int run_in, double ui);

// Impulse matrix columns for AMI_Init from pulses of one UI, each sampled
// per_ui times a UI from its launch: the step response less itself one
// sample earlier, rows long, so that any per_ui samples in a row add up to
// the pulse again. A pulse is zero past its last sample.
std::vector<std::vector<double>> impulse_columns(const std::vector<std::vector<double>>& pulses, int per_ui,
                                                 std::size_t rows);

// Interpolator steps between two codes on the 64-code circle, 0 to 32
int code_distance(int a, int b);

}  // namespace jaspra
