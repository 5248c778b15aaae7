// Offset calibration of the Verilated logic on measured slicer models
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <deque>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

#include "Vrx_logic.h"
#include "offset_measure.hpp"
#include "verilated.h"

using namespace jaspra::offset;

namespace {

// Decisions reach dout two clk250 cycles after the slicer makes them, and the
// trims and cal_en act one cycle after the logic registers them
constexpr int latency = 3;
constexpr long cycle_limit = 20000;
constexpr double dac_lsb = 0.014;
constexpr uint8_t status_register = 0x10;

// Seeded Gaussian, written out so that every build draws the same noise
struct Noise {
    uint64_t state;
    bool spare_ready = false;
    double spare = 0;

    explicit Noise(uint64_t seed) : state(seed * 0x9E3779B97F4A7C15ull + 1) {}

    double uniform() {
        state ^= state << 13;
        state ^= state >> 7;
        state ^= state << 17;
        return ((state >> 11) + 0.5) / 9007199254740992.0;
    }

    double gaussian() {
        if (spare_ready) {
            spare_ready = false;
            return spare;
        }
        double radius = std::sqrt(-2 * std::log(uniform())), angle = 2 * M_PI * uniform();
        spare = radius * std::sin(angle);
        spare_ready = true;
        return radius * std::cos(angle);
    }
};

struct Controls {
    uint64_t trim = 0;
    int dac = 0;
    bool cal_en = false;
};

}  // namespace

int main(int argc, char** argv) {
    try {
        if (argc != 2) throw std::runtime_error("usage: offset_harness INPUT");
        std::ifstream file(argv[1]);
        if (!file) throw std::runtime_error(std::string("cannot read ") + argv[1]);
        std::stringstream text;
        text << file.rdbuf();
        HarnessInput input = parse_harness_input(text.str());
        Noise noise(input.seed);

        VerilatedContext context;
        Vrx_logic logic(&context);
        logic.pd = 0;
        logic.cm_ok = 1;
        logic.reg_write = 0;
        logic.reg_wdata = 0;
        logic.reg_addr = status_register;
        logic.dout = 0;
        logic.eout = 0;
        logic.clk250 = 0;
        logic.rst_n = 0;
        logic.eval();

        // reset, then run until cal_en has risen and fallen again
        std::deque<Controls> pipeline(latency);
        bool started = false, finished = false;
        long cycle = 0, cal_cycles = 0;
        for (; cycle < cycle_limit && !finished; ++cycle) {
            if (cycle == 4) logic.rst_n = 1;

            // each slicer decides at the trims and cal_en that reach it now
            const Controls& now = pipeline.front();
            uint32_t dout = 0, eout = 0;
            for (int symbol = 0; symbol < 8; ++symbol) {
                int group = symbol % 2;
                for (int level = 0; level < 3; ++level) {
                    int slicer = 3 * group + (2 - level);
                    int code = signed_code(static_cast<int>((now.trim >> (6 * slicer)) & 63));
                    double threshold = level == 2 ? now.dac * dac_lsb : level == 0 ? -now.dac * dac_lsb : 0;
                    double value = input.models[slicer].at(code) - threshold + input.noise * noise.gaussian();
                    if (value > 0) dout |= 1u << (3 * symbol + level);
                }
                int edge = 6 + group;
                int code = signed_code(static_cast<int>((now.trim >> (6 * edge)) & 63));
                if (input.models[edge].at(code) + input.noise * noise.gaussian() > 0) eout |= 1u << symbol;
            }
            logic.dout = dout;
            logic.eout = eout;

            logic.clk250 = 1;
            logic.eval();
            logic.clk250 = 0;
            logic.eval();

            pipeline.pop_front();
            pipeline.push_back({logic.trim, logic.dac_code, logic.cal_en != 0});
            if (logic.cal_en) {
                started = true;
                ++cal_cycles;
            } else if (started) {
                finished = true;
            }
        }
        if (!finished) throw std::runtime_error("the logic did not finish calibrating in " + std::to_string(cycle_limit) + " cycles");

        // status register, read one cycle later
        logic.clk250 = 1;
        logic.eval();
        logic.clk250 = 0;
        logic.eval();
        uint32_t word = logic.reg_rdata;

        for (int n = 0; n < slicer_count; ++n)
            std::printf("trim%d = %d\n", n, static_cast<int>((logic.trim >> (6 * n)) & 63));
        std::printf("cal_cycles = %ld\n", cal_cycles);
        std::printf("cal_status = %u\n", word & 0xff);
        std::printf("cal_flagged = %u\n", (word >> 16) & 0xff);
        logic.final();
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "offset_harness: %s\n", error.what());
        return 1;
    }
}
