// Block benches at one corner, read into the model's parameters
#pragma once
#include <array>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "analog.hpp"
#include "waveform.hpp"

namespace jaspra::model {

// Stated noise, jitter and offsets; every rate the model prints assumes these
struct Assumptions {
    double slicer_noise_rms = 1.0e-3;
    double jitter_rms = 2.0e-12;
    double ctle_offset = 2.0e-3;
    // raw offsets of the eight slicers on top of the bench's own, a fixed draw at 12 mV sigma
    std::array<double, slicer_count> mismatch{9.4e-3, -13.1e-3, 4.2e-3, -6.7e-3, 16.8e-3, -2.5e-3, 11.3e-3, -19.2e-3};
};

struct BlockRun {
    std::filesystem::path root;
    std::filesystem::path folder;
    std::string corner;
    bool views = false;  // also the pad-driven CTLE pulse of the IBIS-AMI views
};

// CPU seconds of each block bench, for the bench's own report
struct BlockTimes {
    double pulses = 0, noise = 0, slicer = 0, dac = 0, pi = 0, clock_load = 0, threshold = 0;
    double total() const { return pulses + noise + slicer + dac + pi + clock_load + threshold; }
};

// The pieces, each from its own deck, so tests can feed them from files
void read_slicer(const std::map<std::string, double>& figures, Parameters& parameters);
void read_dac(const std::map<std::string, double>& figures, Parameters& parameters);
void read_pi(const std::map<std::string, double>& figures, Parameters& parameters);
void read_clock_load(const std::map<std::string, double>& figures, Parameters& parameters);

// Mean high time of the buffered slice clock over the interpolator's codes
// (pi_high_mean_pct of the interpolator bench), in seconds
double read_clock_high(const std::map<std::string, double>& figures);

// Pulse of a lane stepped at launch, as the eye-node waveform less itself
// one UI earlier, from launch to launch + span on a grid of 1/64 UI. The
// clocked slicers leave a ripple of period UI/2 on the eye nodes, which this
// cancels before launch as well as after it, where a flat baseline taken at
// launch would leave the ripple in the pulse's first UI.
Pulse clocked_pulse(const std::vector<double>& time, const std::vector<double>& volts, double launch, double span);

// Time after launch, within half a UI of the peak, at which the pulse is the
// same half a UI either side. Edge samples there balance, so the logic
// trains its data sample close to it.
double balance_time(const Pulse& pulse);

// PULSE delays of the bench's ck0b, ck90b, ck180b and ck270b within one
// clock period, for ck0b crossing half-rail at data_edge
std::array<double, 4> slice_clock_delays(double data_edge);

// Front end of the pulse transient with its slicers on bench clocks and
// references, ck0b at data_edge and the outer slicers at +-threshold
std::string clocked_front_end(double data_edge, double threshold, double idle_offset = 30e-3);

// Front end, DAC at dac_code and the eight slicers on bench clocks high for
// high seconds, wired as in rx_top, with the DAC outputs held until release
// (settled_thresholds)
std::string dac_front_end(double data_edge, double high, int dac_code, double release);

// Where a slicer on a slowly rising eye switches: the eye and the DAC
// difference (columns eye and dac) midway between its last low decision
// and the first of the highs that run to the end, each decision read 450 ps
// after a rising half-supply crossing of clock later than after. Fails
// unless three lows come first and three highs last, or if the eye falls.
struct InPlaceThreshold {
    double eye = 0;
    double dac = 0;
};
InPlaceThreshold flip_threshold(const Waveform& wave, const std::string& clock, const std::string& decision,
                                double supply, double after);

// Pulses of the three lanes from the clocked front end, with the bench's
// slice clock placement, so that a longer deck can clock its slicers alike
struct PulseBench {
    Pulse victim, far, near;
    Pulse victim_pad, far_pad, near_pad;
    Pulse ctle;  // with BlockRun::views only
    double clock_edge = 0;  // ck0b half-rail crossing after a victim launch, modulo one clock period
    double threshold = 0;   // outer slicers at +-threshold
};
PulseBench measure_pulses(const BlockRun& block, double* seconds = nullptr);

// A clocked pulse's first UI carries the change of the slicers' kick ripple
// between the eye's level before the launch and after it, so a step built
// by adding the pulse up keeps that ripple for ever, and a kernel cut from
// it jumps where it ends. The ripple of one UI's period is averaged over
// the last late_span of the step, where the step is flat, and taken out of
// the step from UI/4 after launch on (in full from one UI). Returns the
// pulse of that step. Throws on a pulse shorter than late_span plus 2 UI.
Pulse without_kick_ripple(const Pulse& pulse, double late_span = 8e-9);

// Pads driven through 100 nF from a differential step of pad_volts at
// launch with a 10 ps edge, in place of the channel, with the clocked
// slicers of the pulse run. The eye-node pulse per volt, cut at span,
// without the kick ripple.
Pulse measure_ctle_pulse(const BlockRun& block, double clock_edge, double threshold, double* seconds = nullptr);

Parameters measure_parameters(const BlockRun& run, const Assumptions& assumptions, BlockTimes* times = nullptr);

}  // namespace jaspra::model
