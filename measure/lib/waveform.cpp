#include "waveform.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "numbers.hpp"

namespace jaspra {

namespace {

std::runtime_error failure(const std::string& where, const std::string& what) {
    return std::runtime_error("waveform " + where + ": " + what);
}

double parse_number(const std::string& token, const std::string& where) {
    return finite_number(token, "waveform " + where);
}

// Checks the table once per call, since a Waveform can also be built by hand
const std::vector<double>& checked_time(const Waveform& wave) {
    if (wave.names.empty() || wave.names[0] != "time" || wave.columns.size() != wave.names.size())
        throw failure("table", "first column must be time and every name needs a column");
    const auto& time = wave.columns[0];
    if (time.size() < 2) throw failure("table", "fewer than two time points");
    for (const auto& column : wave.columns)
        if (column.size() != time.size()) throw failure("table", "columns differ in length");
    return time;
}

}  // namespace

const std::vector<double>& Waveform::column(const std::string& name) const {
    auto found = std::find(names.begin(), names.end(), name);
    if (found == names.end()) throw failure("table", "no vector named '" + name + "'");
    std::size_t index = found - names.begin();
    if (index >= columns.size()) throw failure("table", "no data for '" + name + "'");
    return columns[index];
}

Waveform read_wrdata(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw failure(path, "cannot open");

    Waveform wave;
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        std::istringstream fields(line);
        std::vector<std::string> tokens;
        for (std::string token; fields >> token;) tokens.push_back(token);
        if (tokens.empty()) continue;
        std::string where = path + ":" + std::to_string(line_number);

        // Header
        if (wave.names.empty()) {
            if (tokens[0] != "time") throw failure(where, "header must start with 'time'");
            for (const auto& name : tokens)
                if (std::count(tokens.begin(), tokens.end(), name) > 1)
                    throw failure(where, "vector '" + name + "' appears twice");
            wave.names = tokens;
            wave.columns.resize(tokens.size());
            continue;
        }

        // Data row
        if (tokens.size() != wave.names.size())
            throw failure(where, std::to_string(tokens.size()) + " fields, header has " +
                                     std::to_string(wave.names.size()));
        for (std::size_t i = 0; i < tokens.size(); ++i) wave.columns[i].push_back(parse_number(tokens[i], where));

        const auto& time = wave.columns[0];
        if (time.size() > 1 && time[time.size() - 1] < time[time.size() - 2])
            throw failure(where, "time goes backwards");
    }

    if (wave.names.empty()) throw failure(path, "empty file");
    if (wave.columns[0].size() < 2) throw failure(path, "fewer than two data rows");
    return wave;
}

double value_at(const Waveform& wave, const std::string& name, double t) {
    const auto& time = checked_time(wave);
    const auto& values = wave.column(name);
    if (!(t >= time.front() && t <= time.back()))
        throw failure("value_at", name + " at " + std::to_string(t) + " s is outside the run");

    std::size_t next = std::upper_bound(time.begin(), time.end(), t) - time.begin();
    if (next == time.size()) return values.back();
    std::size_t previous = next - 1;
    double fraction = (t - time[previous]) / (time[next] - time[previous]);
    return values[previous] + fraction * (values[next] - values[previous]);
}

double crossing_time(const Waveform& wave, const std::string& name, double level, bool rising, double after) {
    const auto& time = checked_time(wave);
    const auto& values = wave.column(name);

    for (std::size_t i = 0; i + 1 < time.size(); ++i) {
        if (time[i + 1] < after) continue;

        // Start the first segment at after itself so that an earlier crossing is not reported
        double t0 = time[i], y0 = values[i];
        if (t0 < after) {
            y0 = value_at(wave, name, after);
            t0 = after;
        }
        double t1 = time[i + 1], y1 = values[i + 1];

        bool crosses = rising ? (y0 < level && y1 >= level) : (y0 > level && y1 <= level);
        if (crosses) return t0 + (level - y0) / (y1 - y0) * (t1 - t0);
    }
    throw failure("crossing_time", std::string("no ") + (rising ? "rising" : "falling") + " crossing of " + name +
                                       " through " + std::to_string(level) + " after " + std::to_string(after) +
                                       " s");
}

std::vector<double> rising_edges(const Waveform& wave, const std::string& name, double level, double from, double to) {
    const auto& time = checked_time(wave);
    const auto& values = wave.column(name);
    std::vector<double> edges;
    for (std::size_t i = 0; i + 1 < time.size(); ++i) {
        if (!(values[i] < level && values[i + 1] >= level)) continue;
        double t = time[i] + (level - values[i]) / (values[i + 1] - values[i]) * (time[i + 1] - time[i]);
        if (t >= from && t <= to) edges.push_back(t);
    }
    return edges;
}

double mean(const Waveform& wave, const std::string& name, double from, double to) {
    const auto& time = checked_time(wave);
    if (!(from < to)) throw failure("mean", "empty interval for " + name);
    if (from < time.front() || to > time.back())
        throw failure("mean", name + " interval lies outside the run");

    // Each segment clipped to the interval, so a step at either end counts from the correct side
    const auto& values = wave.column(name);
    double area = 0;
    for (std::size_t i = 0; i + 1 < time.size(); ++i) {
        double t0 = time[i], t1 = time[i + 1];
        double a = std::max(from, t0), b = std::min(to, t1);
        if (!(b > a)) continue;
        double slope = (values[i + 1] - values[i]) / (t1 - t0);
        double y_a = values[i] + slope * (a - t0), y_b = values[i] + slope * (b - t0);
        area += 0.5 * (y_a + y_b) * (b - a);
    }
    return area / (to - from);
}

}  // namespace jaspra
