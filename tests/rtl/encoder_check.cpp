// Compares the logic's interpolator controls, dumped by Icarus, with interpolator_controls
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "interpolator.hpp"

namespace {

constexpr std::size_t kControls = 72;  // pi_sel[0..7], then pi_wt[0..63]

std::string as_text(const std::vector<int>& controls) {
    std::string text;
    for (int value : controls) text += value ? '1' : '0';
    return text;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: encoder_check CONTROLS_FILE\n";
        return 2;
    }
    std::ifstream file(argv[1]);
    if (!file) {
        std::cerr << "encoder_check: cannot read " << argv[1] << "\n";
        return 2;
    }

    // One line a code, plus the reset line, each with exactly 72 bits
    std::map<std::string, std::string> dumped;
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        std::istringstream fields(line);
        std::string label, bits, extra;
        if (!(fields >> label >> bits) || (fields >> extra) || bits.size() != kControls ||
            bits.find_first_not_of("01") != std::string::npos) {
            std::cerr << "encoder_check: line " << line_number << " is not a label and 72 bits: " << line << "\n";
            return 2;
        }
        if (!dumped.emplace(label, bits).second) {
            std::cerr << "encoder_check: label " << label << " appears twice\n";
            return 2;
        }
    }
    if (dumped.size() != 65 || !dumped.count("reset")) {
        std::cerr << "encoder_check: expected the reset line and 64 codes, found " << dumped.size() << " lines\n";
        return 2;
    }

    std::size_t found = jaspra::interpolator_controls(0).size();
    if (found != kControls) {
        std::cout << "encoder_check: interpolator_controls returns " << found
                  << " values, not pi_sel[7:0] then pi_wt[63:0] (72)\n";
        return 1;
    }

    int mismatches = 0;
    for (int code = 0; code < 64; ++code) {
        auto it = dumped.find(std::to_string(code));
        if (it == dumped.end()) {
            std::cerr << "encoder_check: code " << code << " is missing\n";
            return 2;
        }
        std::string expected = as_text(jaspra::interpolator_controls(code));
        if (it->second != expected) {
            std::cout << "code " << code << ": logic " << it->second << "\n        library " << expected << "\n";
            ++mismatches;
        }
    }
    if (dumped["reset"] != as_text(jaspra::interpolator_controls(0))) {
        std::cout << "reset controls are not those of code 0\n";
        ++mismatches;
    }
    std::cout << "encoder_mismatches = " << mismatches << "\n";
    return mismatches == 0 ? 0 : 1;
}
