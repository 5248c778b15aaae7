// Fibonacci PRBS generators
#pragma once
#include <cstddef>
#include <cstdint>
#include <vector>

namespace jaspra {

// Order 7 (x^7+x^6+1), 9 (x^9+x^5+1) or 11 (x^11+x^9+1). Bit 0 of the seed is
// the newest history bit and bit order-1 the oldest. Every output is the new
// feedback bit, so b[n] = b[n-order] ^ b[n-tap] holds from the seed onward.
std::vector<int> prbs(int order, uint32_t seed, std::size_t count);

}  // namespace jaspra
