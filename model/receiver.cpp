#include "receiver.hpp"

#include "controls.hpp"

namespace jaspra::model {

namespace {

Controls decode(const LogicOutputs& out) {
    return decode_controls(out.pi_sel, out.pi_wt, out.dac_code, out.trim, out.cal_en);
}

}  // namespace

Receiver::Receiver(Logic& logic, Lane& lane) : logic_(logic), lane_(lane) {}

void Receiver::power_down() {
    inputs_.pd = true;
    inputs_.cm_ok = false;
    outputs_ = logic_.settle(inputs_);
    pipeline_.clear();
}

void Receiver::wake_up() {
    inputs_ = LogicInputs{};
    inputs_.rst_n = false;
    inputs_.pd = true;
    logic_.settle(inputs_);
    inputs_.rst_n = true;
    outputs_ = logic_.settle(inputs_);

    inputs_.pd = false;
    outputs_ = logic_.settle(inputs_);
    controls_ = decode(outputs_);
    pipeline_.assign(demux_cycles, Window{});
    cycle_ = 0;
}

const LogicOutputs& Receiver::cycle() {
    inputs_.cm_ok = time() >= cm_ok_delay;
    inputs_.dout = pipeline_.front().dout;
    inputs_.eout = pipeline_.front().eout;
    pipeline_.pop_front();

    outputs_ = logic_.clock(inputs_);
    Controls next = decode(outputs_);
    pipeline_.push_back(lane_.window(period_, controls_, next, control_switch_period));
    controls_ = next;

    period_ += 4;
    ++cycle_;
    return outputs_;
}

}  // namespace jaspra::model
