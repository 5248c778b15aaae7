// Lane bench measurements: pulse from a step, stand-in codes, received words
#pragma once
#include <string>
#include <vector>

#include "waveform.hpp"

namespace jaspra {

// Single-symbol pulse as the step less the step one UI later; before the
// step has run for one UI the baseline before start stands in for it
struct PulsePeak {
    double height;
    double delay;  // after start
};
PulsePeak pulse_peak(const Waveform& step, const std::string& name, double start, double ui, double span);

// Code whose sampling edge (first_edge + delay[code], modulo period) lands
// nearest target; error is the chosen edge less target
struct PhaseChoice {
    int code;
    double error;
};
PhaseChoice nearest_phase_code(const std::vector<double>& delays, double first_edge, double target, double period);

// Index of the value nearest target
int nearest_code(const std::vector<double>& values, double target);

// Symbols of the 32-bit words at every clk250 rising edge after from,
// sampled 20 ps before the edge; s0 is the oldest of each word and its
// thermometer is dout2 (upper), dout1, dout0 (lower). A bubble gives
// level 0 and is counted.
struct Words {
    std::vector<int> levels;
    int bubbles = 0;
};
Words read_words(const Waveform& wave, double threshold, double from);

}  // namespace jaspra
