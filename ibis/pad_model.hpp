// The receiver pad as the IBIS file gives it: clamp tables, C_comp and the return loss they imply
#pragma once
#include <algorithm>
#include <array>
#include <cmath>
#include <complex>
#include <cstddef>
#include <limits>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "numbers.hpp"

namespace jaspra::ibis {

// IBIS columns: typ, min (slow, weak) and max (fast, strong)
enum Column { typ = 0, min = 1, max = 2 };
constexpr std::array<const char*, 3> column_names = {"typ", "min", "max"};

// One table row. Every table holds the current into the pin; [GND Clamp]
// rows are at pin voltages, [POWER Clamp] rows at Vcc minus the pin voltage.
struct ClampRow {
    double volts = 0;
    std::array<double, 3> amps{};
};
using ClampTable = std::vector<ClampRow>;

// The numbers of the receiver model that the return loss needs
struct PadNumbers {
    std::array<double, 3> voltage_range{};
    std::array<double, 3> c_comp{};
    ClampTable gnd_clamp;
    ClampTable power_clamp;
    double parser_zin_ohm = 0;  // the parser's own input impedance at typ
};

// A table in its own voltages, increasing, with finite entries
inline void check_table(const ClampTable& table, const std::string& name) {
    if (table.size() < 2) throw std::runtime_error(name + ": fewer than two rows");
    for (std::size_t row = 0; row < table.size(); ++row) {
        if (!std::isfinite(table[row].volts)) throw std::runtime_error(name + ": voltage is not finite");
        for (double amps : table[row].amps)
            if (!std::isfinite(amps)) throw std::runtime_error(name + ": current is not finite");
        if (row > 0 && !(table[row].volts > table[row - 1].volts))
            throw std::runtime_error(name + ": voltages do not increase");
    }
}

// Linear interpolation inside the table; outside it the table says nothing
inline double table_current(const ClampTable& table, Column column, double volts) {
    if (table.size() < 2 || volts < table.front().volts || volts > table.back().volts)
        throw std::runtime_error("clamp table: " + std::to_string(volts) + " V lies outside the table");
    std::size_t upper = 1;
    while (upper + 1 < table.size() && table[upper].volts < volts) ++upper;
    const ClampRow& low = table[upper - 1];
    const ClampRow& high = table[upper];
    double share = (volts - low.volts) / (high.volts - low.volts);
    return low.amps[column] + share * (high.amps[column] - low.amps[column]);
}

// Current into the pin from both tables at a pin voltage
inline double pin_current(const PadNumbers& pad, Column column, double pin_volts) {
    double vcc = pad.voltage_range[column];
    return table_current(pad.gnd_clamp, column, pin_volts) + table_current(pad.power_clamp, column, vcc - pin_volts);
}

// An AC-coupled pad settles where the total current is zero. The
// conductance there is the slope of the piecewise-linear total, taken on the
// segment between the two breakpoints around the bias.
struct PadBias {
    double volts = 0;
    double conductance_s = 0;
};

inline PadBias pad_bias(const PadNumbers& pad, Column column) {
    check_table(pad.gnd_clamp, "[GND Clamp]");
    check_table(pad.power_clamp, "[POWER Clamp]");
    double vcc = pad.voltage_range[column];
    if (!(vcc > 0) || !std::isfinite(vcc)) throw std::runtime_error("pad bias: no supply voltage");

    // breakpoints of both tables in pin voltage, where both are defined
    double low = std::max(pad.gnd_clamp.front().volts, vcc - pad.power_clamp.back().volts);
    double high = std::min(pad.gnd_clamp.back().volts, vcc - pad.power_clamp.front().volts);
    if (!(high > low)) throw std::runtime_error("pad bias: the two tables share no pin voltage");
    std::vector<double> points{low, high};
    for (const auto& row : pad.gnd_clamp)
        if (row.volts > low && row.volts < high) points.push_back(row.volts);
    for (const auto& row : pad.power_clamp)
        if (vcc - row.volts > low && vcc - row.volts < high) points.push_back(vcc - row.volts);
    std::sort(points.begin(), points.end());
    points.erase(std::unique(points.begin(), points.end(), [](double a, double b) { return std::fabs(a - b) < 1e-12; }),
                 points.end());

    std::vector<double> amps;
    for (double volts : points) amps.push_back(pin_current(pad, column, volts));

    // exactly one change of sign
    std::vector<std::size_t> crossings;
    for (std::size_t k = 0; k + 1 < points.size(); ++k)
        if ((amps[k] < 0 && amps[k + 1] >= 0) || (amps[k] > 0 && amps[k + 1] <= 0)) crossings.push_back(k);
    if (crossings.size() != 1)
        throw std::runtime_error("pad bias: the total current crosses zero " + std::to_string(crossings.size()) +
                                 " times, not once");
    std::size_t k = crossings.front();

    PadBias bias;
    if (amps[k + 1] == 0 && k + 2 < points.size()) {
        bias.volts = points[k + 1];
        bias.conductance_s = (amps[k + 2] - amps[k]) / (points[k + 2] - points[k]);
    } else {
        bias.conductance_s = (amps[k + 1] - amps[k]) / (points[k + 1] - points[k]);
        bias.volts = points[k] - amps[k] / bias.conductance_s;
    }
    if (!(bias.conductance_s > 0)) throw std::runtime_error("pad bias: the current falls through zero");
    return bias;
}

// Differential return loss of two equal sides, each conductance_s in
// parallel with capacitance_f to ground, against a 100 ohm reference
inline double return_loss_db(double conductance_s, double capacitance_f, double frequency_hz) {
    if (!std::isfinite(conductance_s) || !(conductance_s > 0))
        throw std::runtime_error("return loss: the conductance must be positive");
    // A negative C_comp would be a sign slip, and |gamma| cannot see the sign.
    if (!std::isfinite(capacitance_f) || capacitance_f < 0)
        throw std::runtime_error("return loss: the capacitance must not be negative");
    if (!std::isfinite(frequency_hz) || !(frequency_hz > 0))
        throw std::runtime_error("return loss: the frequency must be positive");

    std::complex<double> side(conductance_s, 2 * M_PI * frequency_hz * capacitance_f);
    std::complex<double> differential = 2.0 / side;
    double gamma = std::abs((differential - 100.0) / (differential + 100.0));
    if (gamma == 0) return std::numeric_limits<double>::infinity();
    return -20 * std::log10(gamma);
}

// Worst point on the grid of bench rl (100 points a decade, 10 MHz to 1 GHz)
inline double worst_return_loss_db(double conductance_s, double capacitance_f) {
    double worst = std::numeric_limits<double>::infinity();
    for (int step = 0; step <= 200; ++step)
        worst = std::min(worst, return_loss_db(conductance_s, capacitance_f, std::pow(10.0, 7 + step / 100.0)));
    return worst;
}

// Plain text from the parser script:
//   voltage_range TYP MIN MAX
//   c_comp TYP MIN MAX
//   zin_typ OHM
//   algorithmic_model LIBRARY PARAMETERS
//   gnd_clamp ROWS, then ROWS lines "V TYP MIN MAX"
//   power_clamp ROWS, the same
//   end
inline PadNumbers parse_pad_numbers(const std::string& text, const std::string& where) {
    PadNumbers pad;
    std::map<std::string, int> seen;
    std::istringstream lines(text);
    std::string line;
    int line_number = 0;
    bool ended = false;

    auto fields_of = [](const std::string& text_line) {
        std::istringstream words(text_line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;) fields.push_back(word);
        return fields;
    };
    auto number = [&](const std::string& field) {
        return finite_number(field, where + ":" + std::to_string(line_number));
    };
    auto fail = [&](const std::string& what) {
        throw std::runtime_error(where + ":" + std::to_string(line_number) + ": " + what);
    };
    auto read_table = [&](std::size_t rows, ClampTable& table) {
        for (std::size_t row = 0; row < rows; ++row) {
            if (!std::getline(lines, line)) fail("the table ends early");
            ++line_number;
            auto fields = fields_of(line);
            if (fields.size() != 4) fail("a table row needs a voltage and three currents");
            table.push_back({number(fields[0]), {number(fields[1]), number(fields[2]), number(fields[3])}});
        }
    };

    while (std::getline(lines, line)) {
        ++line_number;
        auto fields = fields_of(line);
        if (fields.empty()) continue;
        if (ended) fail("text after end");
        const std::string& key = fields[0];
        if (++seen[key] > 1) fail("'" + key + "' appears twice");

        if (key == "voltage_range" || key == "c_comp") {
            if (fields.size() != 4) fail(key + " needs three values");
            auto& values = key == "c_comp" ? pad.c_comp : pad.voltage_range;
            for (int column = 0; column < 3; ++column) values[column] = number(fields[column + 1]);
        } else if (key == "zin_typ") {
            if (fields.size() != 2) fail("zin_typ needs one value");
            pad.parser_zin_ohm = number(fields[1]);
        } else if (key == "algorithmic_model") {
            if (fields.size() != 3) fail("algorithmic_model needs a library and a parameter file");
        } else if (key == "gnd_clamp" || key == "power_clamp") {
            if (fields.size() != 2) fail(key + " needs a row count");
            int rows = whole_number(fields[1], where + ":" + std::to_string(line_number));
            if (rows < 2) fail(key + " needs at least two rows");
            read_table(static_cast<std::size_t>(rows), key == "gnd_clamp" ? pad.gnd_clamp : pad.power_clamp);
        } else if (key == "end") {
            if (fields.size() != 1) fail("end takes nothing");
            ended = true;
        } else {
            fail("unknown line '" + key + "'");
        }
    }

    for (const char* key : {"voltage_range", "c_comp", "zin_typ", "algorithmic_model", "gnd_clamp", "power_clamp"})
        if (!seen.count(key)) throw std::runtime_error(where + ": no " + key);
    if (!ended) throw std::runtime_error(where + ": no end line, the text is cut short");
    check_table(pad.gnd_clamp, where + " [GND Clamp]");
    check_table(pad.power_clamp, where + " [POWER Clamp]");
    return pad;
}

// The file holds each pad as one conductance and one capacitance. On the
// transistors the pad's conductance climbs from 10 MHz to 1 GHz, by 0.1 to
// 0.9% over the corners in ibisgen's AC runs, and 1% of conductance moves the
// worst return loss by up to 0.35 dB where the termination is furthest from
// 50 ohm (slow and fast). The bar is 0.5 dB. A factor of 2 in C_comp moves the
// figure by 2.4 to 6 dB, and 15% by 0.3 (fast) to 1.2 dB (typical).
constexpr double return_loss_tolerance_db = 0.5;

// Comparison with bench rl, one row per corner
struct CornerComparison {
    std::string corner;
    Column column = typ;
    double bias_v = 0;
    double conductance_s = 0;
    double capacitance_f = 0;
    double ibis_db = 0;
    double bench_db = 0;
    double difference_db = 0;
    bool pass = false;
};

// C_comp min and max are the smallest and largest values, so a tool that
// does not read [C Comp Corner] pairs the largest with the slow, weak tables
// and the smallest with the fast, strong ones. The comparison does the same.
// ibisgen writes [C Comp Corner] with that pairing and stops when the
// corners' capacitances fall in another order.
inline double corner_c_comp(const PadNumbers& pad, Column column) {
    const auto& c = pad.c_comp;
    if (!(c[min] <= c[typ] && c[typ] <= c[max]))
        throw std::runtime_error("C_comp: typ must lie between min and max");
    return column == typ ? c[typ] : column == min ? c[max] : c[min];
}

inline CornerComparison compare_corner(const PadNumbers& pad, const std::string& corner, Column column,
                                       double bench_db, double tolerance_db) {
    if (!std::isfinite(bench_db) || !(bench_db > 0))
        throw std::runtime_error(corner + ": bench rl gave no positive return loss");
    CornerComparison row;
    row.corner = corner;
    row.column = column;
    PadBias bias = pad_bias(pad, column);
    row.bias_v = bias.volts;
    row.conductance_s = bias.conductance_s;
    row.capacitance_f = corner_c_comp(pad, column);
    row.ibis_db = worst_return_loss_db(row.conductance_s, row.capacitance_f);
    row.bench_db = bench_db;
    row.difference_db = row.ibis_db - row.bench_db;
    row.pass = std::fabs(row.difference_db) <= tolerance_db;
    return row;
}

}  // namespace jaspra::ibis
