// ngspice wrdata tables and simple measurements on them
#pragma once
#include <string>
#include <vector>

namespace jaspra {

// names[0] is "time". Consecutive times may repeat (ngspice does this at
// breakpoints) but never decrease.
struct Waveform {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
};

// Expects the output of wrdata with wr_singlescale and wr_vecnames set
Waveform read_wrdata(const std::string& path);

// Linear interpolation. At a repeated time the later sample wins.
double value_at(const Waveform& wave, const std::string& name, double t);

// First crossing of level later than after, interpolated
double crossing_time(const Waveform& wave, const std::string& name, double level, bool rising, double after);

// Every rising crossing of level in [from, to]; the column must exist
std::vector<double> rising_edges(const Waveform& wave, const std::string& name, double level, double from, double to);

// Time-weighted mean over [from, to]
double mean(const Waveform& wave, const std::string& name, double from, double to);

}  // namespace jaspra
