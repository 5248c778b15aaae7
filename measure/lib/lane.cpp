// Lane bench measurements
#include "lane.hpp"

#include <cmath>
#include <stdexcept>

#include "pam4.hpp"

namespace jaspra {

PulsePeak pulse_peak(const Waveform& step, const std::string& name, double start, double ui, double span) {
    if (!(ui > 0) || !(span > ui)) throw std::runtime_error("pulse_peak: UI and span must be positive, span over one UI");
    double baseline = mean(step, name, start - 2 * ui, start);

    PulsePeak peak{-1e300, 0};
    for (double t = start; t <= start + span; t += ui / 500) {
        double earlier = t - ui < start ? baseline : value_at(step, name, t - ui);
        double pulse = value_at(step, name, t) - earlier;
        if (pulse > peak.height) peak = {pulse, t - start};
    }
    if (!(peak.height > 0)) throw std::runtime_error("pulse_peak: no positive pulse in " + name);
    return peak;
}

PhaseChoice nearest_phase_code(const std::vector<double>& delays, double first_edge, double target, double period) {
    if (delays.empty() || !(period > 0)) throw std::runtime_error("nearest_phase_code: no delays or no period");
    PhaseChoice best{-1, 0};
    for (std::size_t code = 0; code < delays.size(); ++code) {
        if (!std::isfinite(delays[code])) throw std::runtime_error("nearest_phase_code: delay is not a number");
        double error = std::remainder(first_edge + delays[code] - target, period);
        if (best.code < 0 || std::fabs(error) < std::fabs(best.error)) best = {static_cast<int>(code), error};
    }
    return best;
}

int nearest_code(const std::vector<double>& values, double target) {
    if (values.empty()) throw std::runtime_error("nearest_code: no values");
    int best = -1;
    for (std::size_t code = 0; code < values.size(); ++code) {
        if (!std::isfinite(values[code])) throw std::runtime_error("nearest_code: value is not a number");
        if (best < 0 || std::fabs(values[code] - target) < std::fabs(values[best] - target))
            best = static_cast<int>(code);
    }
    return best;
}

Words read_words(const Waveform& wave, double threshold, double from) {
    Words words;
    const auto& time = wave.column("time");
    for (double edge : rising_edges(wave, "clk250", threshold, from, time.back())) {
        double t = edge - 20e-12;
        auto bit = [&](int index) { return value_at(wave, "dout" + std::to_string(index), t) > threshold; };
        for (int symbol = 0; symbol < 8; ++symbol) {
            try {
                words.levels.push_back(level_from_thermometer(bit(3 * symbol + 2), bit(3 * symbol + 1), bit(3 * symbol)));
            } catch (const ThermometerBubble&) {
                words.levels.push_back(0);
                ++words.bubbles;
            }
        }
    }
    return words;
}

}  // namespace jaspra
