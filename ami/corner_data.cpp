#include "corner_data.hpp"

#include <cmath>
#include <fstream>
#include <iomanip>
#include <map>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace jaspra::ami {

namespace {

constexpr const char* format_line = "jaspra-ami-corner 1";

void write_values(std::ostream& out, const std::string& key, const double* values, std::size_t count) {
    out << key;
    for (std::size_t i = 0; i < count; ++i) out << " " << values[i];
    out << "\n";
}

template <std::size_t N>
void read_array(const std::map<std::string, std::vector<double>>& lines, const std::string& key,
                std::array<double, N>& values) {
    auto found = lines.find(key);
    if (found == lines.end()) throw std::runtime_error("corner data: no line " + key);
    if (found->second.size() != N)
        throw std::runtime_error("corner data: " + key + " holds " + std::to_string(found->second.size()) +
                                 " values, not " + std::to_string(N));
    std::copy(found->second.begin(), found->second.end(), values.begin());
}

double read_one(const std::map<std::string, std::vector<double>>& lines, const std::string& key) {
    std::array<double, 1> value{};
    read_array(lines, key, value);
    return value[0];
}

}  // namespace

void write_corner_data(std::ostream& out, const model::Parameters& p) {
    if (p.ctle.volts.empty()) throw std::runtime_error("corner data: no CTLE pulse to write");
    out << format_line << "\n" << "corner " << p.corner << "\n" << std::setprecision(10);
    write_values(out, "offset", p.offset.data(), p.offset.size());
    write_values(out, "trim_up", &p.trim_up, 1);
    write_values(out, "trim_down", &p.trim_down, 1);
    write_values(out, "threshold_gain", &p.threshold_gain, 1);
    write_values(out, "dac_volts", p.dac_volts.data(), p.dac_volts.size());
    write_values(out, "pi_delay", p.pi_delay.data(), p.pi_delay.size());
    write_values(out, "ck0_first_edge", &p.ck0_first_edge, 1);
    write_values(out, "clock_load", p.clock_load.data(), p.clock_load.size());
    write_values(out, "ctle_noise_rms", &p.ctle_noise_rms, 1);
    write_values(out, "slicer_noise_rms", &p.slicer_noise_rms, 1);
    write_values(out, "jitter_rms", &p.jitter_rms, 1);
    write_values(out, "ctle_offset", &p.ctle_offset, 1);
    write_values(out, "ctle_start", &p.ctle.start, 1);
    write_values(out, "ctle_step", &p.ctle.step, 1);
    write_values(out, "ctle_volts", p.ctle.volts.data(), p.ctle.volts.size());
    out << "end\n";
    if (!out) throw std::runtime_error("corner data: cannot write");
}

model::Parameters read_corner_data(std::istream& in) {
    std::string line;
    if (!std::getline(in, line) || line != format_line)
        throw std::runtime_error("corner data: the first line is not '" + std::string(format_line) + "'");

    model::Parameters p;
    std::map<std::string, std::vector<double>> lines;
    bool ended = false;
    while (std::getline(in, line)) {
        if (line == "end") {
            ended = true;
            break;
        }
        std::istringstream fields(line);
        std::string key;
        if (!(fields >> key)) throw std::runtime_error("corner data: blank line");
        if (lines.count(key) || (key == "corner" && !p.corner.empty()))
            throw std::runtime_error("corner data: " + key + " given twice");
        if (key == "corner") {
            if (!(fields >> p.corner)) throw std::runtime_error("corner data: no corner name");
            std::string rest;
            if (fields >> rest) throw std::runtime_error("corner data: more than a name on the corner line");
            continue;
        }
        std::vector<double> values;
        std::string text;
        while (fields >> text) {
            std::size_t used = 0;
            double value = 0;
            try {
                value = std::stod(text, &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used != text.size() || !std::isfinite(value))
                throw std::runtime_error("corner data: '" + text + "' on line " + key + " is not a finite number");
            values.push_back(value);
        }
        lines[key] = values;
    }
    if (!ended) throw std::runtime_error("corner data: no end line");
    if (p.corner.empty()) throw std::runtime_error("corner data: no corner line");

    read_array(lines, "offset", p.offset);
    p.trim_up = read_one(lines, "trim_up");
    p.trim_down = read_one(lines, "trim_down");
    p.threshold_gain = read_one(lines, "threshold_gain");
    read_array(lines, "dac_volts", p.dac_volts);
    read_array(lines, "pi_delay", p.pi_delay);
    p.ck0_first_edge = read_one(lines, "ck0_first_edge");
    read_array(lines, "clock_load", p.clock_load);
    p.ctle_noise_rms = read_one(lines, "ctle_noise_rms");
    p.slicer_noise_rms = read_one(lines, "slicer_noise_rms");
    p.jitter_rms = read_one(lines, "jitter_rms");
    p.ctle_offset = read_one(lines, "ctle_offset");
    p.ctle.start = read_one(lines, "ctle_start");
    p.ctle.step = read_one(lines, "ctle_step");
    auto volts = lines.find("ctle_volts");
    if (volts == lines.end() || volts->second.size() < 2) throw std::runtime_error("corner data: no CTLE pulse");
    p.ctle.volts = volts->second;
    if (!(p.ctle.step > 0)) throw std::runtime_error("corner data: the CTLE pulse's step is not positive");
    if (lines.size() != 15) throw std::runtime_error("corner data: a line of an unknown name");
    return p;
}

model::Parameters read_corner_data_file(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("corner data: cannot read " + path);
    return read_corner_data(in);
}

}  // namespace jaspra::ami
