// Gray PAM4 symbols and slicer thermometer codes
#pragma once
#include <stdexcept>
#include <utility>
#include <vector>

namespace jaspra {

// A thermometer code that no level can give (for example upper set, middle
// clear). It has its own type so that a receiver check can count it as a
// symbol error and still stop on every other fault.
struct ThermometerBubble : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Gray map, first bit the MSB: 00 -3, 01 -1, 11 +1, 10 +3
int level_from_bits(int msb, int lsb);
std::pair<int, int> bits_from_level(int level);

std::vector<int> gray_pam4(const std::vector<int>& bits);

// (1,1,1) +3, (0,1,1) +1, (0,0,1) -1, (0,0,0) -3, anything else throws ThermometerBubble
int level_from_thermometer(bool upper, bool middle, bool lower);

}  // namespace jaspra
