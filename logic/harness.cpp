#include "harness.hpp"

#include <cmath>
#include <stdexcept>

#include "controls.hpp"
#include "decks.hpp"
#include "receiver.hpp"

namespace jaspra::logicbench {

using model::pi_step;
using model::ui;

model::Pulse flat_top_pulse(double outer_level, double tail) {
    model::Pulse pulse;
    pulse.start = 0;
    pulse.step = ui / 64;
    for (int i = 0; i <= 192; ++i) {
        double t = i * pulse.step - pulse_centre;
        double distance = std::fabs(t);
        double volts = 0;
        if (distance <= 0.25 * ui) volts = outer_level;
        else if (distance < 0.75 * ui) volts = outer_level * (0.75 * ui - distance) / (0.5 * ui);
        double from_tail = std::fabs(t - 1.5 * ui);
        if (from_tail < 0.75 * ui) volts += tail * outer_level * (0.75 * ui - from_tail) / (0.75 * ui);
        pulse.volts.push_back(volts);
    }
    return pulse;
}

Parameters known_parameters(const KnownLane& lane) {
    Parameters p;
    p.corner = "logic";
    p.victim = flat_top_pulse(lane.outer_level, lane.tail);
    p.offset = lane.offset;
    p.trim_up = p.trim_down = lane.trim_step;
    p.threshold_gain = 1;
    for (int c = 0; c < model::dac_codes; ++c) p.dac_volts[c] = c * lane.dac_step;
    for (int c = 0; c < model::pi_codes; ++c) p.pi_delay[c] = 200e-12 + c * pi_step;
    p.ck0_first_edge = 125e-12;
    p.ctle_noise_rms = lane.ctle_noise_rms;
    p.slicer_noise_rms = lane.slicer_noise_rms;
    p.jitter_rms = lane.jitter_rms;
    p.ctle_offset = lane.ctle_offset;
    return p;
}

double phase_from_best(double sample_time, double transmitter_ui) {
    double from_centre = sample_time - pulse_centre;
    double nearest = std::round(from_centre / transmitter_ui);
    return (from_centre - nearest * transmitter_ui) / pi_step;
}

double two_thirds_level_codes(const KnownLane& lane) { return 2.0 / 3.0 * lane.outer_level / lane.dac_step; }

bool warm_cm_ok(long long since_release) { return since_release >= 25; }

ClosedLoop::ClosedLoop(const Parameters& parameters, const Conditions& conditions)
    : logic_(model::make_rx_logic()),
      lane_(parameters, conditions, {victim_levels(127), true}, {}, {}),
      cm_ok_profile_(warm_cm_ok),
      transmitter_ui_(ui * (1 + conditions.ppm * 1e-6)) {}

void ClosedLoop::settle() {
    outputs_ = logic_->settle(inputs_);
    decode();
}

void ClosedLoop::decode() {
    try {
        controls_ = model::decode_controls(outputs_.pi_sel, outputs_.pi_wt, outputs_.dac_code, outputs_.trim,
                                           outputs_.cal_en);
    } catch (const std::runtime_error&) {
        ++invalid_controls_;
    }
}

void ClosedLoop::power_on() {
    inputs_ = LogicInputs{};
    inputs_.rst_n = false;
    inputs_.pd = true;
    settle();
    inputs_.rst_n = true;
    settle();
    set_pd(false);
}

const LogicOutputs& ClosedLoop::set_pd(bool pd) {
    inputs_.pd = pd;
    if (pd) {
        inputs_.cm_ok = false;
        pipeline_.clear();
    } else {
        since_release_ = 0;
        pipeline_.assign(model::demux_cycles, Window{});
    }
    settle();
    return outputs_;
}

const LogicOutputs& ClosedLoop::set_reset(bool asserted) {
    inputs_.rst_n = !asserted;
    settle();
    return outputs_;
}

void ClosedLoop::replace_lane(const Parameters& parameters, const Conditions& conditions) {
    lane_ = Lane(parameters, conditions, {victim_levels(127), true}, {}, {});
    transmitter_ui_ = ui * (1 + conditions.ppm * 1e-6);
}

const LogicOutputs& ClosedLoop::cycle() {
    if (inputs_.pd) throw std::logic_error("logic bench: clk250 runs only with pd released");
    if (pipeline_.empty()) pipeline_.assign(model::demux_cycles, Window{});

    inputs_.cm_ok = cm_ok_profile_(since_release_);
    inputs_.dout = pipeline_.front().dout;
    inputs_.eout = pipeline_.front().eout;
    pipeline_.pop_front();

    outputs_ = logic_->clock(inputs_);
    Controls before = controls_;
    decode();
    pipeline_.push_back(lane_.window(period_, before, controls_, model::control_switch_period));

    period_ += 4;
    ++cycles_;
    ++since_release_;
    return outputs_;
}

double ClosedLoop::phase_from_best() const {
    return logicbench::phase_from_best(lane_.sample_time(period_ - 4, 0), transmitter_ui_);
}

void ClosedLoop::write_register(uint8_t address, uint32_t value) {
    inputs_.reg_addr = address;
    inputs_.reg_write = true;
    inputs_.reg_wdata = value;
    cycle();
    inputs_.reg_write = false;
    inputs_.reg_wdata = 0;
}

uint32_t ClosedLoop::read_register(uint8_t address) {
    inputs_.reg_addr = address;
    cycle();
    return outputs_.reg_rdata;
}

bool Checks::expect(bool condition, const std::string& what) {
    ++count_;
    if (!condition) failed_.push_back(what);
    return condition;
}

}  // namespace jaspra::logicbench
