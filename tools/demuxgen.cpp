// Slicer-output stimulus and expected bits for benches/demux.sp
#include <cerrno>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "pam4.hpp"
#include "prbs.hpp"
#include "pwl.hpp"

namespace {

const char* usage = "usage: demuxgen --dir RUNDIR [--data-seed S] [--edge-seed S]\n";

// Enough 1 ns cycles to cover the 60 ns run and every word that the bench checks
constexpr int cycles = 66;

struct Slicer {
    const char* name;
    int domain;          // clock phase in degrees
    const char* outputs[4];  // o0..o3, o0 the oldest
};

const Slicer slicers[] = {
    {"u0", 0, {"dout2", "dout8", "dout14", "dout20"}},
    {"m0", 0, {"dout1", "dout7", "dout13", "dout19"}},
    {"l0", 0, {"dout0", "dout6", "dout12", "dout18"}},
    {"u180", 180, {"dout5", "dout11", "dout17", "dout23"}},
    {"m180", 180, {"dout4", "dout10", "dout16", "dout22"}},
    {"l180", 180, {"dout3", "dout9", "dout15", "dout21"}},
    {"e90", 90, {"eout0", "eout2", "eout4", "eout6"}},
    {"e270", 270, {"eout1", "eout3", "eout5", "eout7"}},
};

uint32_t parse_seed(const std::string& option, const std::string& text) {
    errno = 0;
    char* end = nullptr;
    unsigned long value = std::strtoul(text.c_str(), &end, 0);
    if (text.empty() || text[0] == '-' || *end != '\0' || errno == ERANGE || value > UINT32_MAX)
        throw std::runtime_error(option + " needs a non-negative integer, got '" + text + "'");
    return static_cast<uint32_t>(value);
}

// Bit n of each slicer, launched by its clock edge n. The data slicers see
// Gray PAM4 of PRBS7 as thermometer codes, even symbols on ck0 and odd ones
// on ck180. The edge slicers see PRBS9, e90 the even bits and e270 the odd.
std::vector<std::vector<int>> slicer_bits(uint32_t data_seed, uint32_t edge_seed) {
    std::vector<int> symbols = jaspra::gray_pam4(jaspra::prbs(7, data_seed, 4 * cycles));
    std::vector<int> edges = jaspra::prbs(9, edge_seed, 2 * cycles);
    std::vector<std::vector<int>> bits(8);
    for (int n = 0; n < cycles; ++n) {
        for (int half = 0; half < 2; ++half) {
            int level = symbols[2 * n + half];
            bits[3 * half + 0].push_back(level == 3);
            bits[3 * half + 1].push_back(level >= 1);
            bits[3 * half + 2].push_back(level >= -1);
        }
        bits[6].push_back(edges[2 * n]);
        bits[7].push_back(edges[2 * n + 1]);
    }
    return bits;
}

void write_file(const std::filesystem::path& path, const std::string& text) {
    std::ofstream file(path);
    file << text;
    file.close();
    if (!file) throw std::runtime_error("cannot write " + path.string());
}

}  // namespace

int main(int argc, char** argv) {
    try {
        std::string dir;
        uint32_t data_seed = 0x7f, edge_seed = 0x1ff;
        for (int i = 1; i < argc; i += 2) {
            std::string option = argv[i];
            if (i + 1 >= argc) throw std::runtime_error(option + " needs a value");
            if (option == "--dir") dir = argv[i + 1];
            else if (option == "--data-seed") data_seed = parse_seed(option, argv[i + 1]);
            else if (option == "--edge-seed") edge_seed = parse_seed(option, argv[i + 1]);
            else throw std::runtime_error("unknown option '" + option + "'");
        }
        if (dir.empty()) throw std::runtime_error("--dir is required");
        std::filesystem::create_directories(dir);

        auto bits = slicer_bits(data_seed, edge_seed);

        // sources, each bit changing tq after its own clock edge
        std::ostringstream stimulus;
        stimulus << "* slicer outputs: Gray PAM4 of PRBS7 from seed " << data_seed << ", edges PRBS9 from seed "
                 << edge_seed << "\n";
        for (int s = 0; s < 8; ++s) {
            const Slicer& slicer = slicers[s];
            std::string delay = "{phase+tq";
            if (slicer.domain != 0) delay += "+skew" + std::to_string(slicer.domain);
            delay += "}";
            jaspra::write_logic_source(stimulus, std::string("q_") + slicer.name,
                                       std::string("qsrc_") + slicer.name, bits[s], slicer.domain / 360.0 * 1e-9,
                                       1e-9, 50e-12, "{vdd}", delay);
        }

        // expected bits for output o_j, indexed by the ck0 edge of s0: pattern[n] = bit n + j
        std::ostringstream expected;
        for (int s = 0; s < 8; ++s) {
            for (int j = 0; j < 4; ++j) {
                expected << "compose pat_" << slicers[s].outputs[j] << " values";
                for (int n = 0; n + 3 < cycles; ++n) expected << " " << bits[s][n + j];
                expected << "\n";
            }
        }

        write_file(std::filesystem::path(dir) / "demux_stimulus.spice", stimulus.str());
        write_file(std::filesystem::path(dir) / "demux_expected.ctl", expected.str());
    } catch (const std::exception& error) {
        std::cerr << "demuxgen: " << error.what() << "\n" << usage;
        return 1;
    }
    return 0;
}
