#include "phase_scan.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace jaspra {

namespace {

std::runtime_error failure(const std::string& what) { return std::runtime_error("phase_scan: " + what); }

std::string picoseconds(double seconds) {
    char text[40];
    std::snprintf(text, sizeof text, "%.3f ps", seconds * 1e12);
    return text;
}

}  // namespace

std::vector<PhaseScanRow> phase_scan(const Waveform& wave, const std::string& eye, const std::vector<double>& instants,
                                     const std::vector<int>& levels, double threshold, double from, double to,
                                     double step) {
    // symbols
    if (instants.empty() || instants.size() != levels.size())
        throw failure(std::to_string(instants.size()) + " instants for " + std::to_string(levels.size()) + " levels");
    for (int level : levels)
        if (level != -3 && level != -1 && level != 1 && level != 3)
            throw failure(std::to_string(level) + " is not a PAM4 level");
    for (double instant : instants)
        if (!std::isfinite(instant)) throw failure("an instant is not finite");

    // threshold and offsets
    if (!std::isfinite(threshold) || !(threshold > 0)) throw failure("the threshold must be positive and finite");
    if (!std::isfinite(from) || !std::isfinite(to) || !std::isfinite(step))
        throw failure("the offset range is not finite");
    if (!(step > 0)) throw failure("the step must be positive");
    if (from > to) throw failure("from " + picoseconds(from) + " lies after to " + picoseconds(to));

    // A range in ps with a step in seconds would ask for billions of offsets,
    // so we refuse more than a hundred thousand
    double steps = (to - from) / step;
    if (steps > 1e5) throw failure("more than 100000 offsets");
    int count = static_cast<int>(std::floor(steps + 1e-6)) + 1;

    const auto& time = wave.column("time");
    auto [earliest, latest] = std::minmax_element(instants.begin(), instants.end());

    std::vector<PhaseScanRow> rows;
    std::vector<double> samples(instants.size());
    for (int k = 0; k < count; ++k) {
        double offset = from + k * step;
        if (!(*earliest + offset >= time.front() && *latest + offset <= time.back()))
            throw failure("offset " + picoseconds(offset) + " puts an instant outside the run");

        for (std::size_t i = 0; i < instants.size(); ++i) {
            samples[i] = value_at(wave, eye, instants[i] + offset);
            if (!std::isfinite(samples[i]))
                throw failure(eye + " is not finite at " + picoseconds(instants[i] + offset));
        }
        rows.push_back({offset, vertical_eyes(samples, levels), threshold_margins(samples, levels, threshold)});
    }
    return rows;
}

void write_phase_scan(std::ostream& out, const std::vector<PhaseScanRow>& rows) {
    if (rows.empty()) throw std::runtime_error("write_phase_scan: no rows");

    out << "offset_ps eye_upper_mv eye_middle_mv eye_lower_mv eye_min_mv"
           " margin_upper_above_mv margin_upper_below_mv margin_middle_above_mv margin_middle_below_mv"
           " margin_lower_above_mv margin_lower_below_mv\n";
    for (const auto& row : rows) {
        const double volts[] = {row.eyes.upper,           row.eyes.middle,          row.eyes.lower,
                                row.eyes.worst,           row.margins.upper.above,  row.margins.upper.below,
                                row.margins.middle.above, row.margins.middle.below, row.margins.lower.above,
                                row.margins.lower.below};
        if (!std::isfinite(row.offset)) throw std::runtime_error("write_phase_scan: an offset is not finite");

        // Round to the femtosecond and clear the sign, since from + k step can
        // miss zero by a rounding error and would print as -0.000
        double offset_ps = std::round(row.offset * 1e15) / 1e3;
        if (offset_ps == 0) offset_ps = 0;
        char text[32];
        std::snprintf(text, sizeof text, "%.3f", offset_ps);
        out << text;
        for (double value : volts) {
            if (!std::isfinite(value))
                throw std::runtime_error("write_phase_scan: a value at " + picoseconds(row.offset) + " is not finite");
            std::snprintf(text, sizeof text, " %.3f", value * 1e3);
            out << text;
        }
        out << "\n";
    }
    if (!out) throw std::runtime_error("write_phase_scan: cannot write the table");
}

}  // namespace jaspra
