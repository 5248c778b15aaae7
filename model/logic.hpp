// The logic as the model drives it: one call per clk250 edge
#pragma once
#include <cstdint>
#include <memory>

namespace jaspra::model {

struct LogicInputs {
    bool rst_n = false;
    bool pd = true;
    bool cm_ok = false;
    uint32_t dout = 0;
    uint8_t eout = 0;
    uint8_t reg_addr = 0;
    bool reg_write = false;
    uint32_t reg_wdata = 0;
};

struct LogicOutputs {
    uint8_t pi_sel = 0;
    uint64_t pi_wt = 0;
    int dac_code = 0;
    uint64_t trim = 0;
    bool cal_en = false;
    uint32_t word = 0;
    bool word_valid = false;
    bool lock = false;
    uint8_t status = 0;
    int state = 0;
    int pi_code = 0;
    uint32_t reg_rdata = 0;
};

class Logic {
public:
    virtual ~Logic() = default;

    // Inputs applied without a clock edge (reset and pd act at once)
    virtual LogicOutputs settle(const LogicInputs& inputs) = 0;

    // Inputs applied, then one rising edge of clk250
    virtual LogicOutputs clock(const LogicInputs& inputs) = 0;
};

// rx_logic from rtl/, Verilated
std::unique_ptr<Logic> make_rx_logic();

}  // namespace jaspra::model
