#include "view.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>

#include "decks.hpp"

namespace jaspra::ami {

namespace {

using model::clock_period;
using model::ui;

// Step response S(t) of a pulse one UI wide, sampled every step from zero,
// and its running integral R(t), so that a waveform linear between samples
// ts apart passes through the kernel (R(t + ts) - 2 R(t) + R(t - ts)) / ts
class Ramp {
public:
    explicit Ramp(const model::Pulse& pulse) : step_(pulse.step) {
        int per_ui = static_cast<int>(std::lround(ui / pulse.step));
        if (per_ui < 8 || std::fabs(per_ui * pulse.step - ui) > 1e-6 * ui)
            throw std::runtime_error("the CTLE pulse's step does not divide the UI");
        if (std::fabs(pulse.start) > 1e-15) throw std::runtime_error("the CTLE pulse does not start at its launch");
        std::size_t n = pulse.volts.size();
        step_response_.assign(n, 0.0);
        for (std::size_t i = 0; i < n; ++i)
            for (std::size_t j = i % per_ui; j <= i; j += per_ui) step_response_[i] += pulse.volts[j];
        integral_.assign(n, 0.0);
        for (std::size_t i = 1; i < n; ++i)
            integral_[i] = integral_[i - 1] + (step_response_[i - 1] + step_response_[i]) / 2 * step_;
    }

    double end() const { return step_ * (step_response_.size() - 1); }
    double final_value() const { return step_response_.back(); }

    double integral(double t) const {
        if (t <= 0) return 0;
        if (t >= end()) return integral_.back() + step_response_.back() * (t - end());
        std::size_t i = static_cast<std::size_t>(t / step_);
        if (i + 1 >= step_response_.size()) i = step_response_.size() - 2;
        double d = t - i * step_;
        double slope = (step_response_[i + 1] - step_response_[i]) / step_;
        return integral_[i] + step_response_[i] * d + slope * d * d / 2;
    }

private:
    double step_;
    std::vector<double> step_response_, integral_;
};

int level_of(uint32_t bits) {
    switch (bits) {
        case 0: return -3;
        case 1: return -1;
        case 3: return 1;
        case 7: return 3;
        default: return 0;
    }
}

}  // namespace

View::View(const Settings& settings, const model::Parameters& corner, const double* impulse, long row_size,
           int aggressors, double sample_interval, double bit_time)
    : settings_(settings), corner_(corner), interval_(sample_interval) {
    if (corner_.corner != settings_.corner)
        throw std::runtime_error("Corner_Data was measured at " + corner_.corner + ", and Corner asks for " +
                                 settings_.corner);
    if (!(std::fabs(bit_time / ui - 1) < 1e-6))
        throw std::runtime_error("the bit time must be the receiver's UI, 500 ps");
    if (!(sample_interval > 0)) throw std::runtime_error("the sample interval must be positive");
    samples_per_ui_ = static_cast<int>(std::lround(ui / sample_interval));
    if (samples_per_ui_ < 8 || std::fabs(samples_per_ui_ * sample_interval - ui) > 1e-6 * ui)
        throw std::runtime_error("the UI must hold a whole number of samples, at least 8");
    if (!impulse || row_size < samples_per_ui_) throw std::runtime_error("the impulse matrix is shorter than a UI");
    if (aggressors != 0 && aggressors != 2)
        throw std::runtime_error("the impulse matrix must hold the victim alone or with both aggressors");
    if (aggressors == 2 && !settings_.alignment)
        throw std::runtime_error("with aggressors the library needs Aggressor_Delay, Far_Offset, Near_Offset and the run-ins");
    // without crosstalk columns an alignment, which tools pass at its defaults, has nothing to place
    if (aggressors == 0) settings_.alignment.reset();

    for (int column = 0; column <= aggressors; ++column) {
        impulse_.emplace_back(impulse + column * row_size, impulse + (column + 1) * row_size);
        for (double v : impulse_.back())
            if (!std::isfinite(v)) throw std::runtime_error("the impulse matrix holds a value that is not finite");
    }

    // aggressor pulses at the pads: an impulse summed over one UI
    for (int column = 1; column <= aggressors; ++column) {
        const std::vector<double>& h = impulse_[column];
        std::vector<double> pulse(row_size + samples_per_ui_ - 1, 0.0);
        double running = 0;
        for (std::size_t n = 0; n < pulse.size(); ++n) {
            if (n < h.size()) running += h[n];
            if (n >= static_cast<std::size_t>(samples_per_ui_) && n - samples_per_ui_ < h.size())
                running -= h[n - samples_per_ui_];
            pulse[n] = running;
        }
        aggressor_pulse_.push_back(pulse);
    }
    if (aggressors == 2) {
        far_period_ = far_aggressor_levels(far_aggressor_period);
        near_period_ = near_aggressor_levels(near_aggressor_period);
    }

    // CTLE kernel for the host's sample interval
    Ramp ramp(corner_.ctle);
    long taps = static_cast<long>(std::ceil(ramp.end() / interval_)) + 2;
    kernel_.resize(taps);
    for (long k = 0; k < taps; ++k) {
        double t = k * interval_;
        kernel_[k] = (ramp.integral(t + interval_) - 2 * ramp.integral(t) + ramp.integral(t - interval_)) / interval_;
    }

    model::Conditions conditions;
    conditions.noise = settings_.noise;
    conditions.seed = settings_.seed;
    lane_ = std::make_unique<model::Lane>(corner_, conditions, model::Pattern{}, model::Pattern{}, model::Pattern{},
                                          this);
    if (settings_.codes) {
        const Codes& codes = *settings_.codes;
        for (int slice = 0; slice < 4; ++slice) controls_.slice_code[slice] = (codes.pi + 16 * slice) % model::pi_codes;
        controls_.dac_code = codes.dac;
        controls_.trim = codes.trims;
        lane_->set_codes(controls_.slice_code);
    } else {
        logic_ = model::make_rx_logic();
        receiver_ = std::make_unique<model::Receiver>(*logic_, *lane_);
        receiver_->wake_up();
        dwell_histogram_.assign(model::pi_codes, 0);
    }

    std::ostringstream out;
    out << "(jaspra (Corner \"" << corner_.corner << "\") (Samples_Per_UI " << samples_per_ui_ << ") (CTLE_Taps "
        << taps << ") (CTLE_DC_Gain " << ramp.final_value() << ") (Mode \""
        << (settings_.codes ? "replay" : "training") << "\"))";
    report_ = out.str();
}

void View::equalize(double* impulse) const {
    for (std::size_t column = 0; column < impulse_.size(); ++column) {
        const std::vector<double>& h = impulse_[column];
        for (std::size_t n = 0; n < h.size(); ++n) {
            double sum = 0;
            std::size_t last = std::min(n, kernel_.size() - 1);
            for (std::size_t k = 0; k <= last; ++k) sum += kernel_[k] * h[n - k];
            impulse[column * h.size() + n] = sum;
        }
    }
}

double View::aggressor_sum(double t) const {
    if (aggressor_pulse_.empty()) return 0;
    const Alignment& a = *settings_.alignment;
    double span = (aggressor_pulse_[0].size() - 1) * interval_;
    double first_launch = a.victim_run_in * ui + a.delay;  // of aggressor symbol 0
    long long newest = static_cast<long long>(std::floor((t - first_launch) / ui));
    long long oldest = std::max<long long>(-a.aggressor_run_in,
                                           static_cast<long long>(std::ceil((t - span - first_launch) / ui)));
    double sum = 0;
    for (long long j = oldest; j <= newest; ++j) {
        double position = (t - first_launch - j * ui) / interval_;
        std::size_t i = static_cast<std::size_t>(position);
        double fraction = position - i;
        long long far_index = ((a.far_offset + j) % 511 + 511) % 511;
        long long near_index = ((a.near_offset + j) % 2047 + 2047) % 2047;
        const int levels[2] = {far_period_[far_index], near_period_[near_index]};
        for (int n = 0; n < 2; ++n) {
            const std::vector<double>& p = aggressor_pulse_[n];
            if (i + 1 >= p.size()) continue;
            sum += levels[n] / 3.0 * (p[i] + (p[i + 1] - p[i]) * fraction);
        }
    }
    return sum;
}

double View::at(double t) const {
    double position = t / interval_;
    if (position < 0 && output_first_ == 0) return 0;  // the line is quiet before the waveform starts
    double offset = position - output_first_;
    long long i = static_cast<long long>(std::floor(offset));
    if (i < 0 || i + 1 >= static_cast<long long>(output_.size()))
        throw std::runtime_error("a sample falls outside the waveform kept");
    double fraction = offset - i;
    return output_[i] + (output_[i + 1] - output_[i]) * fraction;
}

bool View::window_ready() const {
    double last = 0;
    for (int slice = 0; slice < 4; ++slice) last = std::max(last, lane_->sample_time(period_ + 3, slice));
    last += clock_period + 8 * corner_.jitter_rms;  // a code move and the jitter
    return last / interval_ + 2 < output_first_ + static_cast<double>(output_.size());
}

void View::sample_window() {
    model::Window window;
    if (receiver_) {
        const model::LogicOutputs& out = receiver_->cycle();
        window = receiver_->last_window();
        if (out.lock && first_lock_cycle_ < 0) first_lock_cycle_ = receiver_->cycles();
        if (first_lock_cycle_ >= 0) ++dwell_histogram_[receiver_->controls().slice_code[0]];
    } else {
        window = lane_->window(period_, controls_, controls_, 0);
    }
    const auto& times = lane_->last_times();
    const auto& values = lane_->last_values();
    for (int symbol = 0; symbol < 8; ++symbol) {
        pending_.push_back({times[symbol], values[symbol], level_of((window.dout >> (3 * symbol)) & 7)});
        clock_queue_.push_back(times[symbol] - ui / 2);
    }
    period_ += 4;
}

long View::get_wave(double* wave, long size, double* clock_times) {
    if (!wave || size < 0) throw std::runtime_error("GetWave: no waveform");
    long taps = static_cast<long>(kernel_.size());
    for (long i = 0; i < size; ++i) {
        if (!std::isfinite(wave[i])) throw std::runtime_error("GetWave: the waveform holds a value that is not finite");
        long long n = input_first_ + static_cast<long long>(input_.size());
        input_.push_back(wave[i] + aggressor_sum(n * interval_));

        // four running sums let the loop overlap its multiplies
        long newest = static_cast<long>(input_.size()) - 1;
        long count = std::min<long>(taps, n + 1);
        double s0 = 0, s1 = 0, s2 = 0, s3 = 0;
        const double* x = input_.data() + newest;
        const double* g = kernel_.data();
        long k = 0;
        for (; k + 3 < count; k += 4) {
            s0 += g[k] * x[-k];
            s1 += g[k + 1] * x[-k - 1];
            s2 += g[k + 2] * x[-k - 2];
            s3 += g[k + 3] * x[-k - 3];
        }
        for (; k < count; ++k) s0 += g[k] * x[-k];
        double y = (s0 + s1) + (s2 + s3);
        output_.push_back(y);
        wave[i] = y;
    }

    while (window_ready()) sample_window();

    long written = 0;
    if (clock_times) {
        long limit = size / samples_per_ui_;
        while (written < limit && !clock_queue_.empty()) {
            clock_times[written++] = clock_queue_.front();
            clock_queue_.pop_front();
        }
        clock_times[written] = -1;
    }
    build_report(pending_);
    pending_.clear();

    // keep a kernel's length of input, and the eye-node waveform from a
    // few clock periods before the next window's first sample
    if (static_cast<long>(input_.size()) > 4 * taps + 65536) {
        long drop = static_cast<long>(input_.size()) - taps;
        input_.erase(input_.begin(), input_.begin() + drop);
        input_first_ += drop;
    }
    if (output_.size() > 65536) {
        double first = lane_->sample_time(period_, 0);
        for (int slice = 1; slice < 4; ++slice) first = std::min(first, lane_->sample_time(period_, slice));
        long long keep_from = static_cast<long long>(std::floor((first - 4 * clock_period) / interval_));
        long long drop = keep_from - output_first_;
        if (drop > 0 && drop < static_cast<long long>(output_.size())) {
            output_.erase(output_.begin(), output_.begin() + drop);
            output_first_ += drop;
        }
    }
    return written;
}

void View::build_report(const std::vector<Sample>& samples) {
    std::ostringstream out;
    out << "(jaspra (Mode \"" << (receiver_ ? "training" : "replay") << "\") (Windows " << period_ / 4 << ")";
    if (receiver_) {
        const model::LogicOutputs& outputs = receiver_->outputs();
        out << " (Lock " << (outputs.lock ? 1 : 0) << ") (Lock_Cycle " << first_lock_cycle_ << ") (PI_Code "
            << receiver_->controls().slice_code[0] << ") (DAC_Code " << receiver_->controls().dac_code << ")";
        if (first_lock_cycle_ >= 0) {
            int best = 0;
            for (int code = 1; code < model::pi_codes; ++code)
                if (dwell_histogram_[code] > dwell_histogram_[best]) best = code;
            out << " (Dwell_Code " << best << ")";
        }
    }
    if (settings_.report_samples) {
        out << " (Samples \"";
        char text[96];
        for (std::size_t i = 0; i < samples.size(); ++i) {
            std::snprintf(text, sizeof text, "%s%.12g:%.9g:%d", i ? " " : "", samples[i].time, samples[i].value,
                          samples[i].level);
            out << text;
        }
        out << "\")";
    }
    out << ")";
    report_ = out.str();
}

}  // namespace jaspra::ami
