// Bench transmitter written as SPICE PWL sources
#pragma once
#include <cstddef>
#include <ostream>
#include <string>
#include <vector>

namespace jaspra {

struct Transmitter {
    double swing_vppd = 0.8;  // into a matched 100 ohm load, between +3 and -3
    double edge_s = 40e-12;   // 0-100% linear ramp
    double ui_s = 500e-12;
    double lead_in_s = 10e-9;
    double common_mode_v = 0.9;
};

constexpr double transmitter_series_ohm = 50.0;

// Open-circuit p-side voltage for a level. The n side mirrors it about the
// common mode, so +-3 gives +-swing_vppd open circuit and +-swing/2 loaded.
double source_p_volts(const Transmitter& tx, int level);
double source_n_volts(const Transmitter& tx, int level);

// The transition into symbol k starts at lead_in + k*ui and ends one edge
// later, so the midpoint of its two 50% crossings is half an edge past the
// middle of that interval.
double symbol_centre_s(const Transmitter& tx, std::size_t k);

// Writes V<name>_p and V<name>_n on internal nodes <name>_src_p/_n, each with
// a series resistor R<name>_p/_n to node_p/node_n. Both sides sit at the
// common mode through the operating point and the lead-in.
void write_transmitter(std::ostream& out, const std::string& name, const std::string& node_p,
                       const std::string& node_n, const Transmitter& tx, const std::vector<int>& levels);

// Single-ended logic source V<element> from node to ground. Bit k holds
// from start + k period, and each change is a linear edge of edge_s at the
// start of its bit. Before start the source sits at bits[0]. high is written
// as given, for example "{vdd}", and delay becomes the PWL td.
void write_logic_source(std::ostream& out, const std::string& element, const std::string& node,
                        const std::vector<int>& bits, double start_s, double period_s, double edge_s,
                        const std::string& high, const std::string& delay);

}  // namespace jaspra
