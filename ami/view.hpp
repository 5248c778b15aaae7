// The receiver behind the pads, as the AMI library runs it
#pragma once
#include <deque>
#include <memory>
#include <string>
#include <vector>

#include "analog.hpp"
#include "logic.hpp"
#include "receiver.hpp"
#include "settings.hpp"

namespace jaspra::ami {

// One data sample: time in the host's waveform, the noise-free eye-node
// differential there, and the level decided (-3, -1, 1, 3; 0 for a
// thermometer bubble)
struct Sample {
    double time = 0;
    double value = 0;
    int level = 0;
};

class View : public model::EyeSource {
public:
    // impulse holds row_size samples of the victim's channel at the pads and
    // then row_size of each aggressor's (0 or 2: far end, then near end),
    // sample_interval apart, for a symbol of the outer level (+3 = 1.0)
    View(const Settings& settings, const model::Parameters& corner, const double* impulse, long row_size,
         int aggressors, double sample_interval, double bit_time);

    // Init's output: every column of the impulse matrix through the CTLE
    void equalize(double* impulse) const;

    // One block of the pads' waveform in, the eye-node waveform out in its
    // place. Writes up to size / samples-per-UI data sampling instants less
    // half a UI to clock_times, then -1, and returns their count.
    long get_wave(double* wave, long size, double* clock_times);

    // AMI_parameters_out of the last call
    const std::string& report() const { return report_; }

    // Eye-node differential at t, from the equalized waveform
    double at(double t) const override;

    int samples_per_ui() const { return samples_per_ui_; }
    const std::vector<double>& ctle_kernel() const { return kernel_; }

private:
    double aggressor_sum(double t) const;
    bool window_ready() const;
    void sample_window();
    void build_report(const std::vector<Sample>& samples);

    Settings settings_;
    model::Parameters corner_;
    double interval_;
    int samples_per_ui_;
    std::vector<double> kernel_;                 // CTLE, for a waveform linear between samples
    std::vector<std::vector<double>> impulse_;   // as given, victim first
    std::vector<std::vector<double>> aggressor_pulse_;
    std::vector<int> far_period_, near_period_;

    // pads' waveform (with the aggressors) and eye-node waveform, each from
    // its own first kept sample
    std::vector<double> input_, output_;
    long long input_first_ = 0, output_first_ = 0, next_sample_ = 0;

    std::unique_ptr<model::Logic> logic_;
    std::unique_ptr<model::Lane> lane_;
    std::unique_ptr<model::Receiver> receiver_;
    model::Controls controls_;
    long long period_ = 0;

    std::vector<Sample> pending_;       // of this call
    std::deque<double> clock_queue_;
    std::vector<int> dwell_histogram_;
    long long first_lock_cycle_ = -1;
    std::string report_;
};

}  // namespace jaspra::ami
