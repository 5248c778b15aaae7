// Verilated rx_logic behind the model's Logic interface
#include <verilated.h>

#include "Vrx_logic.h"
#include "logic.hpp"

namespace jaspra::model {

namespace {

class VerilatedRxLogic : public Logic {
public:
    VerilatedRxLogic() : context_(new VerilatedContext), top_(new Vrx_logic(context_.get())) {
        // rst_n starts high so that the first reset is a real falling edge
        top_->clk250 = 0;
        top_->rst_n = 1;
        top_->pd = 1;
        top_->eval();
    }
    ~VerilatedRxLogic() override { top_->final(); }

    LogicOutputs settle(const LogicInputs& inputs) override {
        apply(inputs);
        top_->eval();
        return outputs();
    }

    LogicOutputs clock(const LogicInputs& inputs) override {
        top_->clk250 = 0;
        apply(inputs);
        top_->eval();
        top_->clk250 = 1;
        top_->eval();
        return outputs();
    }

private:
    void apply(const LogicInputs& inputs) {
        top_->rst_n = inputs.rst_n;
        top_->pd = inputs.pd;
        top_->cm_ok = inputs.cm_ok;
        top_->dout = inputs.dout;
        top_->eout = inputs.eout;
        top_->reg_addr = inputs.reg_addr;
        top_->reg_write = inputs.reg_write;
        top_->reg_wdata = inputs.reg_wdata;
    }

    LogicOutputs outputs() const {
        LogicOutputs out;
        out.pi_sel = top_->pi_sel;
        out.pi_wt = top_->pi_wt;
        out.dac_code = top_->dac_code;
        out.trim = top_->trim;
        out.cal_en = top_->cal_en;
        out.word = top_->word;
        out.word_valid = top_->word_valid;
        out.lock = top_->lock;
        out.status = top_->status;
        out.state = top_->state;
        out.pi_code = top_->pi_code;
        out.reg_rdata = top_->reg_rdata;
        return out;
    }

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vrx_logic> top_;
};

}  // namespace

std::unique_ptr<Logic> make_rx_logic() { return std::make_unique<VerilatedRxLogic>(); }

}  // namespace jaspra::model
