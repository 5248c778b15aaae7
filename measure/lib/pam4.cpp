#include "pam4.hpp"

#include <string>

namespace jaspra {

int level_from_bits(int msb, int lsb) {
    if ((msb != 0 && msb != 1) || (lsb != 0 && lsb != 1))
        throw std::runtime_error("pam4: bits must be 0 or 1, got " + std::to_string(msb) + "," +
                                 std::to_string(lsb));
    static const int levels[2][2] = {{-3, -1}, {+3, +1}};
    return levels[msb][lsb];
}

std::pair<int, int> bits_from_level(int level) {
    switch (level) {
    case -3: return {0, 0};
    case -1: return {0, 1};
    case +1: return {1, 1};
    case +3: return {1, 0};
    }
    throw std::runtime_error("pam4: " + std::to_string(level) + " is not a PAM4 level");
}

std::vector<int> gray_pam4(const std::vector<int>& bits) {
    if (bits.size() % 2 != 0)
        throw std::runtime_error("pam4: odd bit count " + std::to_string(bits.size()));

    std::vector<int> levels;
    levels.reserve(bits.size() / 2);
    for (std::size_t i = 0; i < bits.size(); i += 2) levels.push_back(level_from_bits(bits[i], bits[i + 1]));
    return levels;
}

int level_from_thermometer(bool upper, bool middle, bool lower) {
    if (upper && middle && lower) return +3;
    if (!upper && middle && lower) return +1;
    if (!upper && !middle && lower) return -1;
    if (!upper && !middle && !lower) return -3;
    throw ThermometerBubble(std::string("pam4: thermometer bubble ") + (upper ? "1" : "0") +
                            (middle ? "1" : "0") + (lower ? "1" : "0"));
}

}  // namespace jaspra
