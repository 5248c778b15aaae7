// Eyes and threshold margins of the lane against a sampling offset
#pragma once
#include <ostream>
#include <string>
#include <vector>

#include "eye.hpp"
#include "lane.hpp"
#include "waveform.hpp"

namespace jaspra {

// Every instant moved by offset, so a positive offset samples later
struct PhaseScanRow {
    double offset;
    Eyes eyes;
    Margins margins;
};

// Offsets from + k step up to to, which is included when the step divides
// the span. Samples eye at each instant plus offset and takes the eyes and
// the margins against +threshold, 0 and -threshold. Throws on empty or
// unequal instants and levels, a level that is not PAM4, a missing column, a
// non-positive threshold or step, from > to, an instant outside the run at
// any offset and any value that is not finite.
std::vector<PhaseScanRow> phase_scan(const Waveform& wave, const std::string& eye, const std::vector<double>& instants,
                                     const std::vector<int>& levels, double threshold, double from, double to,
                                     double step);

// One header line of column names, then offsets in ps and volts in mV
void write_phase_scan(std::ostream& out, const std::vector<PhaseScanRow>& rows);

}  // namespace jaspra
