#include "prbs.hpp"

#include <stdexcept>
#include <string>

namespace jaspra {

namespace {

int feedback_tap(int order) {
    switch (order) {
    case 7: return 6;
    case 9: return 5;
    case 11: return 9;
    }
    throw std::runtime_error("prbs: unsupported order " + std::to_string(order) + " (7, 9 or 11)");
}

}  // namespace

std::vector<int> prbs(int order, uint32_t seed, std::size_t count) {
    int tap = feedback_tap(order);
    uint32_t mask = (1u << order) - 1;
    if (seed == 0 || (seed & ~mask) != 0)
        throw std::runtime_error("prbs: seed " + std::to_string(seed) + " must be non-zero and fit in " +
                                 std::to_string(order) + " bits");

    std::vector<int> bits;
    bits.reserve(count);
    uint32_t state = seed;
    for (std::size_t i = 0; i < count; ++i) {
        uint32_t bit = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1u;
        state = ((state << 1) | bit) & mask;
        bits.push_back(static_cast<int>(bit));
    }
    return bits;
}

}  // namespace jaspra
