#include <cstdint>
#include <string>
#include <vector>

#include "check.hpp"
#include "prbs.hpp"

using jaspra::prbs;

namespace {

struct Polynomial {
    int order;
    int tap;
};

// Taps typed from the polynomials, not taken from the library
const Polynomial polynomials[] = {{7, 6}, {9, 5}, {11, 9}};

// Seed bits oldest first, then the generated bits
std::vector<int> with_history(int order, uint32_t seed, const std::vector<int>& bits) {
    std::vector<int> all;
    for (int k = order - 1; k >= 0; --k) all.push_back((seed >> k) & 1);
    all.insert(all.end(), bits.begin(), bits.end());
    return all;
}

bool has_period(const std::vector<int>& bits, std::size_t period) {
    for (std::size_t i = 0; i + period < bits.size(); ++i)
        if (bits[i] != bits[i + period]) return false;
    return true;
}

}  // namespace

TEST(prbs7_known_start_from_all_ones) {
    std::string expected = "000000100000110000101";
    auto bits = prbs(7, 0x7f, expected.size());
    for (std::size_t i = 0; i < expected.size(); ++i) CHECK(bits[i] == expected[i] - '0');
}

TEST(prbs_period_is_exactly_maximal) {
    for (const auto& poly : polynomials) {
        std::size_t period = (1u << poly.order) - 1;
        for (uint32_t seed : {1u, (1u << poly.order) - 1, 0x35u}) {
            auto bits = prbs(poly.order, seed, 2 * period);
            CHECK(has_period(bits, period));
            for (std::size_t shorter = 1; shorter < period; ++shorter) CHECK(!has_period(bits, shorter));
        }
    }
}

TEST(prbs_recurrence_holds_from_the_seed_over_a_period) {
    for (const auto& poly : polynomials) {
        std::size_t period = (1u << poly.order) - 1;
        for (uint32_t seed : {1u, (1u << poly.order) - 1, 0x35u}) {
            auto all = with_history(poly.order, seed, prbs(poly.order, seed, period + poly.order));
            for (std::size_t n = poly.order; n < all.size(); ++n)
                CHECK(all[n] == (all[n - poly.order] ^ all[n - poly.tap]));
        }
    }
}

TEST(prbs_ones_count_per_period) {
    for (const auto& poly : polynomials) {
        std::size_t period = (1u << poly.order) - 1;
        int ones = 0;
        for (int bit : prbs(poly.order, 1, period)) ones += bit;
        CHECK(ones == (1 << (poly.order - 1)));
    }
}

TEST(prbs_different_seeds_give_different_phases) {
    CHECK(prbs(9, 1, 40) != prbs(9, 0x1ff, 40));
}

TEST(prbs_rejects_bad_seed_and_order) {
    CHECK_THROWS(prbs(7, 0, 10));
    CHECK_THROWS(prbs(7, 0x80, 10));
    CHECK_THROWS(prbs(11, 0x800, 10));
    CHECK_THROWS(prbs(8, 1, 10));
    CHECK_THROWS(prbs(0, 1, 10));
    CHECK_THROWS(prbs(31, 1, 10));
    CHECK(prbs(7, 1, 0).empty());
}
