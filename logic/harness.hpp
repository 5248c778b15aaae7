// rx_logic closed around a model lane with known parameters, for the logic bench
#pragma once
#include <cstdint>
#include <array>
#include <deque>
#include <functional>
#include <memory>
#include <string>
#include <vector>

#include "analog.hpp"
#include "logic.hpp"

namespace jaspra::logicbench {

using model::Conditions;
using model::Controls;
using model::Lane;
using model::Logic;
using model::LogicInputs;
using model::LogicOutputs;
using model::Parameters;
using model::Window;

// The stated lane of the bench. Every value is known, so each check has an
// exact expectation.
struct KnownLane {
    double outer_level = 0.300;      // volts of a +3 symbol at the pulse's flat top
    double tail = 0.08;              // post-cursor bump at 1.5 UI, share of the outer level
    double dac_step = 14e-3;         // volts of vtp - vtn per code
    double trim_step = 2.35e-3;      // switching-point shift per trim code
    double ctle_noise_rms = 1.0e-3;
    double slicer_noise_rms = 1.0e-3;
    double jitter_rms = 2e-12;
    double ctle_offset = 0;
    // raw offsets, slicer order u0 m0 l0 u180 m180 l180 e90 e270
    std::array<double, model::slicer_count> offset{9.4e-3, -13.1e-3, 4.2e-3, -47.6e-3,
                                                   16.8e-3, -2.5e-3, 61.3e-3, -19.2e-3};
};

// Pulse of one +3 symbol: flat at the outer level for 1/4 UI either side of
// one UI after launch, then linear to zero at 3/4 UI. Neighbouring ramps add
// to a flat line, so within the flat top a sample carries no ISI and a
// symmetric transition crosses zero exactly half way between two symbols.
constexpr double pulse_centre = model::ui;
model::Pulse flat_top_pulse(double outer_level, double tail);

Parameters known_parameters(const KnownLane& lane);

// Sampling phase of a data sample time against the nearest flat-top centre,
// in interpolator steps, for symbols sent every transmitter_ui; 0 is the
// best phase of the known pulse
double phase_from_best(double sample_time, double transmitter_ui = model::ui);

// Expected trained DAC code before rounding: two thirds of the outer level
// as seen through the DAC, in codes
double two_thirds_level_codes(const KnownLane& lane);

// Verilated rx_logic and the model lane, one clk250 cycle a call. Unlike the
// model's own receiver, it drives pd, rst_n, cm_ok and the register port
// directly, and the clock can be held stopped.
class ClosedLoop {
public:
    ClosedLoop(const Parameters& parameters, const Conditions& conditions);

    // Power-on: rst_n pulsed low with pd asserted and the clock stopped,
    // then rst_n and pd released
    void power_on();

    // Inputs applied without a clock edge
    const LogicOutputs& set_pd(bool pd);
    const LogicOutputs& set_reset(bool asserted);

    // The clock stays stopped while the lane's time runs on
    void stop_clock(long long periods) { period_ += periods; }

    // A new lane under the running logic, placed at the present controls, for
    // offsets that calibration did not see
    void replace_lane(const Parameters& parameters, const Conditions& conditions);

    // One clk250 edge and the window sampled after it
    const LogicOutputs& cycle();

    // Register port, one edge each; read data is registered at that edge
    void write_register(uint8_t address, uint32_t value);
    uint32_t read_register(uint8_t address);

    // cm_ok as a function of the cycles since pd or rst_n was last released
    void set_cm_ok(std::function<bool(long long)> profile) { cm_ok_profile_ = std::move(profile); }

    // Cycles whose controls did not decode (weights not a thermometer, DAC
    // code out of range); the lane keeps the last valid controls
    long long invalid_controls() const { return invalid_controls_; }

    long long cycles() const { return cycles_; }
    long long cycles_since_release() const { return since_release_; }
    // ck0 slice against the best phase, noise-free, in the latest window
    double phase_from_best() const;

    const LogicOutputs& outputs() const { return outputs_; }
    const Controls& controls() const { return controls_; }
    Lane& lane() { return lane_; }

private:
    void settle();
    void decode();

    std::unique_ptr<Logic> logic_;
    Lane lane_;
    LogicInputs inputs_;
    LogicOutputs outputs_;
    Controls controls_;
    std::deque<Window> pipeline_;
    std::function<bool(long long)> cm_ok_profile_;
    double transmitter_ui_;
    long long cycles_ = 0;
    long long since_release_ = 0;
    long long period_ = 0;
    long long invalid_controls_ = 0;
};

// Warm wake-up: the common mode is back 25 cycles (100 ns) after release
bool warm_cm_ok(long long since_release);

// Checks of one bench case, with what failed
class Checks {
public:
    bool expect(bool condition, const std::string& what);
    int count() const { return count_; }
    int failures() const { return static_cast<int>(failed_.size()); }
    const std::vector<std::string>& failed() const { return failed_; }

private:
    int count_ = 0;
    std::vector<std::string> failed_;
};

}  // namespace jaspra::logicbench
