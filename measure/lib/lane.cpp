// Lane bench measurements
#include "lane.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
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

EyeSamples gather_eye(const Waveform& wave, const std::vector<std::string>& clocks, double clock_threshold,
                      const std::string& eye, double first_symbol, double peak_delay, double ui,
                      const std::vector<int>& sent) {
    if (!(ui > 0) || sent.empty()) throw std::runtime_error("gather_eye: no UI or no symbols");
    const auto& time = wave.column("time");
    std::vector<int> count(sent.size(), 0);
    EyeSamples samples;
    for (const auto& clock : clocks) {
        for (double edge : rising_edges(wave, clock, clock_threshold, time.front(), time.back())) {
            long symbol = std::lround((edge - first_symbol - peak_delay) / ui);
            if (symbol < 0 || symbol >= static_cast<long>(sent.size())) continue;
            ++count[symbol];
            samples.values.push_back(value_at(wave, eye, edge));
            samples.levels.push_back(sent[symbol]);
            samples.instants.push_back(edge);
            samples.symbols.push_back(static_cast<int>(symbol));
        }
    }
    for (std::size_t symbol = 0; symbol < sent.size(); ++symbol)
        if (count[symbol] != 1)
            throw std::runtime_error("gather_eye: symbol " + std::to_string(symbol) + " has " +
                                     std::to_string(count[symbol]) + " samples, not one");
    return samples;
}

Margins threshold_margins(const std::vector<double>& samples, const std::vector<int>& levels, double threshold) {
    if (samples.size() != levels.size() || samples.empty())
        throw std::runtime_error("threshold_margins: samples and levels differ in number or are empty");
    if (!std::isfinite(threshold)) throw std::runtime_error("threshold_margins: threshold is not a number");

    // decision level d splits the levels at split: above are those greater than split
    auto margin = [&](double decision, int split) {
        Margin result{std::numeric_limits<double>::infinity(), std::numeric_limits<double>::infinity()};
        for (std::size_t i = 0; i < samples.size(); ++i) {
            int level = levels[i];
            if (level != -3 && level != -1 && level != 1 && level != 3)
                throw std::runtime_error("threshold_margins: " + std::to_string(level) + " is not a PAM4 level");
            if (!std::isfinite(samples[i])) throw std::runtime_error("threshold_margins: sample is not finite");
            if (level > split) result.above = std::min(result.above, samples[i] - decision);
            else result.below = std::min(result.below, decision - samples[i]);
        }
        if (std::isinf(result.above) || std::isinf(result.below))
            throw std::runtime_error("threshold_margins: a decision level has no samples on one side");
        return result;
    };
    return {margin(threshold, 2), margin(0, 0), margin(-threshold, -2)};
}

double lead_in_baseline(const Waveform& wave, const std::string& name, double lead_in) {
    constexpr double settle = 2e-9;
    if (!(lead_in > settle)) throw std::runtime_error("lead_in_baseline: lead-in shorter than the 2 ns settling");
    return mean(wave, name, settle, lead_in);
}

double peak_to_peak(const Waveform& wave, const std::string& name, double from, double to) {
    const auto& time = wave.column("time");
    if (!(from < to) || from < time.front() || to > time.back())
        throw std::runtime_error("peak_to_peak: window of " + name + " lies outside the run");
    const auto& values = wave.column(name);
    double low = std::min(value_at(wave, name, from), value_at(wave, name, to));
    double high = std::max(value_at(wave, name, from), value_at(wave, name, to));
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] < from || time[i] > to) continue;
        low = std::min(low, values[i]);
        high = std::max(high, values[i]);
    }
    return high - low;
}

double energy_per_bit(const Waveform& wave, const std::string& rail, const std::string& supply_current,
                      const std::vector<std::string>& input_currents, double from, double to, double bit_rate) {
    const auto& time = wave.column("time");
    if (!(from < to) || from < time.front() || to > time.back())
        throw std::runtime_error("energy_per_bit: window lies outside the run");
    if (!(bit_rate > 0)) throw std::runtime_error("energy_per_bit: bit rate must be positive");
    if (!(mean(wave, supply_current, from, to) > 0))
        throw std::runtime_error("energy_per_bit: mean supply current is not positive, check its sign");

    const auto& volts = wave.column(rail);
    const auto& supply = wave.column(supply_current);
    std::vector<const std::vector<double>*> inputs;
    for (const auto& name : input_currents) inputs.push_back(&wave.column(name));

    // power at each point, then the trapezoid rule on segments clipped to the window
    std::vector<double> power(time.size());
    for (std::size_t i = 0; i < time.size(); ++i) {
        double current = supply[i];
        for (const auto* input : inputs) current += std::max((*input)[i], 0.0);
        power[i] = volts[i] * current;
    }
    double energy = 0;
    for (std::size_t i = 0; i + 1 < time.size(); ++i) {
        double a = std::max(from, time[i]), b = std::min(to, time[i + 1]);
        if (!(b > a)) continue;
        double slope = (power[i + 1] - power[i]) / (time[i + 1] - time[i]);
        energy += 0.5 * (2 * power[i] + slope * (a - time[i] + b - time[i])) * (b - a);
    }
    return energy / ((to - from) * bit_rate);
}

}  // namespace jaspra
