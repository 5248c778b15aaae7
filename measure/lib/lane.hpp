// Lane bench measurements: pulse, stand-in codes, words, eye samples, margins, energy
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

// Eye-node value at every rising edge of the data-slicer clocks, with the
// edge and the symbol it belongs to: the one whose pulse peak (first_symbol
// + k ui + peak_delay) lies nearest. Edges of symbols outside sent are
// skipped. Throws unless every sent symbol has exactly one sample.
struct EyeSamples {
    std::vector<double> values;
    std::vector<int> levels;
    std::vector<double> instants;
    std::vector<int> symbols;
};
EyeSamples gather_eye(const Waveform& wave, const std::vector<std::string>& clocks, double clock_threshold,
                      const std::string& eye, double first_symbol, double peak_delay, double ui,
                      const std::vector<int>& sent);

// Distance of the nearest sample on each side of the upper (+threshold),
// middle (0) and lower (-threshold) decision levels. above is the lowest
// sample of the levels above less the decision level, below the decision
// level less the highest sample of the levels below, so a wrong decision
// gives a negative margin.
struct Margin {
    double above, below;
};
struct Margins {
    Margin upper, middle, lower;
};
Margins threshold_margins(const std::vector<double>& samples, const std::vector<int>& levels, double threshold);

// Mean over [2 ns, lead_in], after the operating point has settled
double lead_in_baseline(const Waveform& wave, const std::string& name, double lead_in);

double peak_to_peak(const Waveform& wave, const std::string& name, double from, double to);

// Energy per bit entering rx_top over [from, to]: the integral of rail
// voltage times supply current, plus the charge that each input source puts
// in (its positive current only, since a clock input returns its charge to
// the bench on the falling edge) at the rail voltage. Throws on a window
// outside the run or a supply current whose mean is not positive.
double energy_per_bit(const Waveform& wave, const std::string& rail, const std::string& supply_current,
                      const std::vector<std::string>& input_currents, double from, double to, double bit_rate);

}  // namespace jaspra
