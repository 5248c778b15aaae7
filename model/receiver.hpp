// The analog lane and the logic in one loop, one clk250 cycle a call
#pragma once
#include <deque>

#include "analog.hpp"
#include "logic.hpp"

namespace jaspra::model {

// Pipeline of the model, in clk250 cycles (8 UI each). The window of eight
// symbols sampled in cycle k reaches dout and eout at the logic's edge
// k + demux_cycles. Controls that the logic registers at edge k take effect
// from the second clock period of the window that starts at that edge, so
// the first period (2 UI) still runs on the old controls.
constexpr int demux_cycles = 2;
constexpr int control_switch_period = 1;

// cm_ok rises this long after pd is released (warm wake-up, vcm held under pd)
constexpr double cm_ok_delay = 100e-9;

class Receiver {
public:
    Receiver(Logic& logic, Lane& lane);

    // rst_n pulsed low with pd asserted and clk250 stopped, then pd released
    void wake_up();

    // pd asserted: clk250 stops and the logic clears at once
    void power_down();

    // One clk250 cycle: the logic's edge, then the window sampled after it
    const LogicOutputs& cycle();

    long long cycles() const { return cycle_; }
    double time() const { return cycle_ * 4 * clock_period; }
    const LogicOutputs& outputs() const { return outputs_; }
    const Controls& controls() const { return controls_; }
    Lane& lane() { return lane_; }

    // Decisions of the window that the last cycle sampled
    const Window& last_window() const { return pipeline_.back(); }

private:
    Logic& logic_;
    Lane& lane_;
    LogicInputs inputs_;
    LogicOutputs outputs_;
    Controls controls_;
    std::deque<Window> pipeline_;
    long long cycle_ = 0;
    long long period_ = 0;
};

}  // namespace jaspra::model
