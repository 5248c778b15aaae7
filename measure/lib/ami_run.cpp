#include "ami_run.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "numbers.hpp"

namespace jaspra {

AmiRun read_ami_run(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("AMI run: cannot read " + path);
    AmiRun run;
    std::string line;
    bool init = false;
    while (std::getline(in, line)) {
        std::istringstream fields(line);
        std::string key;
        if (!(fields >> key)) throw std::runtime_error("AMI run: blank line in " + path);
        if (key == "init") {
            std::getline(fields, run.init);
            init = true;
            continue;
        }
        std::vector<std::string> values;
        std::string value;
        while (fields >> value) values.push_back(value);
        if (key == "sample") {
            if (values.size() != 3) throw std::runtime_error("AMI run: a sample line holds other than three values");
            run.times.push_back(finite_number(values[0], "AMI run sample time"));
            run.values.push_back(finite_number(values[1], "AMI run sample value"));
            int level = whole_number(values[2], "AMI run sample level");
            if (level != -3 && level != -1 && level != 0 && level != 1 && level != 3)
                throw std::runtime_error("AMI run: level " + values[2] + " is not -3, -1, 1, 3 or 0");
            run.levels.push_back(level);
        } else if (key == "windows" || key == "lock" || key == "lock_cycle" || key == "pi_code" ||
                   key == "dac_code" || key == "dwell_code") {
            if (values.size() != 1) throw std::runtime_error("AMI run: " + key + " takes one value");
            if (!run.figures.emplace(key, whole_number(values[0], "AMI run " + key)).second)
                throw std::runtime_error("AMI run: " + key + " given twice");
        } else {
            throw std::runtime_error("AMI run: unknown line '" + line + "'");
        }
    }
    if (!init) throw std::runtime_error("AMI run: no init line in " + path);
    return run;
}

AmiEye ami_eye(const AmiRun& run, const std::vector<int>& sent, double peak, int run_in, double ui) {
    if (sent.empty()) throw std::runtime_error("AMI eye: no symbols sent");
    if (!(ui > 0)) throw std::runtime_error("AMI eye: the UI must be positive");
    std::vector<int> found(sent.size(), -1);
    for (std::size_t i = 0; i < run.times.size(); ++i) {
        long long symbol = std::llround((run.times[i] - peak) / ui) - run_in;
        if (symbol < 0 || symbol >= static_cast<long long>(sent.size())) continue;
        if (found[symbol] >= 0) throw std::runtime_error("AMI eye: symbol " + std::to_string(symbol) + " sampled twice");
        found[symbol] = static_cast<int>(i);
    }
    AmiEye eye;
    for (std::size_t k = 0; k < sent.size(); ++k) {
        if (found[k] < 0) throw std::runtime_error("AMI eye: symbol " + std::to_string(k) + " has no sample");
        eye.values.push_back(run.values[found[k]]);
        if (run.levels[found[k]] != sent[k]) ++eye.errors;
    }
    eye.eyes = vertical_eyes(eye.values, sent);
    return eye;
}

std::vector<std::vector<double>> impulse_columns(const std::vector<std::vector<double>>& pulses, int per_ui,
                                                 std::size_t rows) {
    if (per_ui < 1) throw std::runtime_error("impulse: samples a UI must be positive");
    std::vector<std::vector<double>> columns;
    for (const auto& pulse : pulses) {
        if (pulse.empty() || pulse.size() > rows) throw std::runtime_error("impulse: a pulse is empty or longer than a row");
        std::vector<double> step(rows, 0.0), column(rows, 0.0);
        for (std::size_t n = 0; n < rows; ++n) {
            step[n] = (n < pulse.size() ? pulse[n] : 0.0) + (n >= static_cast<std::size_t>(per_ui) ? step[n - per_ui] : 0.0);
            if (!std::isfinite(step[n])) throw std::runtime_error("impulse: a pulse holds a value that is not finite");
            column[n] = step[n] - (n ? step[n - 1] : 0.0);
        }
        columns.push_back(column);
    }
    return columns;
}

int code_distance(int a, int b) {
    if (a < 0 || a > 63 || b < 0 || b > 63) throw std::runtime_error("code distance: code outside 0 to 63");
    int d = std::abs(a - b) % 64;
    return d > 32 ? 64 - d : d;
}

}  // namespace jaspra
