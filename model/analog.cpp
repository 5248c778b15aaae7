#include "analog.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace jaspra::model {

namespace {

constexpr double two_pi = 6.283185307179586;

double wrap_half_period(double delta) {
    delta = std::fmod(delta, clock_period);
    if (delta > clock_period / 2) delta -= clock_period;
    if (delta <= -clock_period / 2) delta += clock_period;
    return delta;
}

}  // namespace

double Pulse::at(double t) const {
    double position = (t - start) / step;
    if (volts.empty() || position < 0 || position > volts.size() - 1) return 0;
    std::size_t i = static_cast<std::size_t>(position);
    if (i + 1 >= volts.size()) return volts.back();
    double fraction = position - i;
    return volts[i] + (volts[i + 1] - volts[i]) * fraction;
}

double cursor(const Pulse& pulse, double phase, int k) { return pulse.at(phase + k * ui); }

int Pattern::at(long long j) const {
    if (levels.empty()) return 0;
    long long n = static_cast<long long>(levels.size());
    long long k = j - first;
    if (periodic) return levels[((k % n) + n) % n];
    return k >= 0 && k < n ? levels[k] : 0;
}

Lane::Lane(const Parameters& parameters, const Conditions& conditions, Pattern victim, Pattern far, Pattern near,
           const EyeSource* source)
    : parameters_(parameters),
      conditions_(conditions),
      victim_(std::move(victim)),
      far_(std::move(far)),
      near_(std::move(near)),
      source_(source),
      ui_tx_(ui * (1 + conditions.ppm * 1e-6)),
      random_(conditions.seed) {
    if (!source_ && parameters_.victim.volts.empty()) throw std::runtime_error("model: no victim pulse");
}

double Lane::launch_time(long long j) const {
    double t = j * ui_tx_;
    if (conditions_.sj_amplitude != 0 && j * ui > conditions_.sj_start)
        t += conditions_.sj_amplitude * std::sin(two_pi * conditions_.sj_frequency * (j * ui - conditions_.sj_start));
    return t;
}

double Lane::lane_sum(const Pulse& pulse, const Pattern& pattern, double t, double delay) const {
    if (pulse.volts.empty()) return 0;
    double tau = t - delay;
    double margin = std::fabs(conditions_.sj_amplitude) + ui_tx_;
    long long first = static_cast<long long>(std::floor((tau - pulse.end() - margin) / ui_tx_));
    long long last = static_cast<long long>(std::ceil((tau - pulse.start + margin) / ui_tx_));
    double sum = 0;
    for (long long j = first; j <= last; ++j) {
        int level = pattern.at(j);
        if (level != 0) sum += level / 3.0 * pulse.at(tau - launch_time(j));
    }
    return sum;
}

double Lane::eye(double t) const {
    if (source_) return source_->at(t);
    double sum = 0;
    if (conditions_.victim_on) sum += lane_sum(parameters_.victim, victim_, t, 0);
    if (conditions_.aggressors_on) {
        sum += lane_sum(parameters_.far, far_, t, conditions_.aggressor_delay);
        sum += lane_sum(parameters_.near, near_, t, conditions_.aggressor_delay);
    }
    return sum;
}

long long Lane::symbol_at(double t) const {
    const auto& volts = parameters_.victim.volts;
    std::size_t peak = std::max_element(volts.begin(), volts.end()) - volts.begin();
    double peak_delay = parameters_.victim.start + peak * parameters_.victim.step;
    return std::llround((t - peak_delay) / ui_tx_);
}

double Lane::switching_point(int n, const Controls& controls) const {
    double point = parameters_.offset.at(n);
    int trim = controls.trim.at(n);
    point += trim > 0 ? trim * parameters_.trim_up : trim * parameters_.trim_down;
    double threshold = parameters_.threshold_gain * parameters_.dac_volts.at(controls.dac_code);
    if (n == u0 || n == u180) point += threshold;
    if (n == l0 || n == l180) point -= threshold;
    return point;
}

double Lane::sample_time(long long period, int slice) const {
    return parameters_.ck0_first_edge + period * clock_period + unwrapped_[slice] + parameters_.clock_load[slice];
}

void Lane::set_codes(const std::array<int, 4>& codes) {
    for (int code : codes)
        if (code < 0 || code >= pi_codes) throw std::runtime_error("model: interpolator code out of range");
    const auto& delay = parameters_.pi_delay;
    if (!placed_) {
        unwrapped_[0] = delay[codes[0]];
        for (int s = 1; s < 4; ++s) {
            double lag = std::fmod(delay[codes[s]] - delay[codes[0]], clock_period);
            if (lag < 0) lag += clock_period;
            unwrapped_[s] = unwrapped_[0] + lag;
        }
        placed_ = true;
    } else {
        for (int s = 0; s < 4; ++s) unwrapped_[s] += wrap_half_period(delay[codes[s]] - delay[codes_[s]]);
    }
    codes_ = codes;
}

Window Lane::window(long long first, const Controls& before, const Controls& after, int switch_period) {
    if (!placed_) set_codes(before.slice_code);
    Window result;
    const Conditions& c = conditions_;

    for (int i = 0; i < 4; ++i) {
        if (i == switch_period) set_codes(after.slice_code);
        const Controls& controls = i < switch_period ? before : after;
        long long period = first + i;

        for (int slice = 0; slice < 4; ++slice) {
            double t = sample_time(period, slice);
            if (c.noise) t += parameters_.jitter_rms * gauss_(random_);

            // eye nodes: data and crosstalk, or nothing but offsets in calibration
            double clean = controls.cal_en ? 0.0 : eye(t);
            double input = clean;
            if (!controls.cal_en) input += parameters_.ctle_offset;
            if (c.noise) input += parameters_.ctle_noise_rms * gauss_(random_);

            auto decide = [&](int n) {
                double noise = c.noise ? parameters_.slicer_noise_rms * gauss_(random_) : 0.0;
                return input + noise > switching_point(n, controls);
            };

            if (slice == 0 || slice == 2) {
                int symbol = 2 * i + (slice == 2);
                int base = slice == 0 ? u0 : u180;
                uint32_t upper = decide(base), middle = decide(base + 1), lower = decide(base + 2);
                result.dout |= (upper << (3 * symbol + 2)) | (middle << (3 * symbol + 1)) | (lower << (3 * symbol));
                last_times_[symbol] = t;
                last_values_[symbol] = clean;
            } else {
                int edge = 2 * i + (slice == 3);
                if (decide(slice == 1 ? e90 : e270)) result.eout |= static_cast<uint8_t>(1u << edge);
            }
        }
    }
    return result;
}

}  // namespace jaspra::model
