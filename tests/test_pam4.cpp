#include <string>
#include <utility>
#include <vector>

#include "check.hpp"
#include "pam4.hpp"

using namespace jaspra;

TEST(pam4_gray_map_first_bit_is_msb) {
    CHECK(level_from_bits(0, 0) == -3);
    CHECK(level_from_bits(0, 1) == -1);
    CHECK(level_from_bits(1, 1) == +1);
    CHECK(level_from_bits(1, 0) == +3);

    std::vector<int> bits{0, 1, 1, 0, 1, 1, 0, 0, 1, 0};
    CHECK((gray_pam4(bits) == std::vector<int>{-1, +3, +1, -3, +3}));
}

TEST(pam4_neighbouring_levels_differ_in_one_bit) {
    int levels[] = {-3, -1, 1, 3};
    for (int i = 0; i < 3; ++i) {
        auto low = bits_from_level(levels[i]);
        auto high = bits_from_level(levels[i + 1]);
        CHECK((low.first != high.first) + (low.second != high.second) == 1);
    }
}

TEST(pam4_bits_round_trip) {
    for (int msb : {0, 1})
        for (int lsb : {0, 1}) CHECK(bits_from_level(level_from_bits(msb, lsb)) == std::make_pair(msb, lsb));
}

TEST(pam4_rejects_garbled_input) {
    CHECK_THROWS(gray_pam4({0, 1, 1}));
    CHECK_THROWS(gray_pam4({0, 2}));
    CHECK_THROWS(gray_pam4({-1, 0}));
    CHECK_THROWS(bits_from_level(0));
    CHECK_THROWS(bits_from_level(2));
    CHECK_THROWS(bits_from_level(-5));
    CHECK(gray_pam4({}).empty());
}

TEST(pam4_thermometer_levels) {
    CHECK(level_from_thermometer(true, true, true) == +3);
    CHECK(level_from_thermometer(false, true, true) == +1);
    CHECK(level_from_thermometer(false, false, true) == -1);
    CHECK(level_from_thermometer(false, false, false) == -3);
}

TEST(pam4_thermometer_bubbles_throw_their_own_type) {
    bool codes[][3] = {{true, false, false}, {true, false, true}, {true, true, false}, {false, true, false}};
    for (auto& code : codes) {
        std::string caught = "none";
        try {
            level_from_thermometer(code[0], code[1], code[2]);
        } catch (const ThermometerBubble&) {
            caught = "bubble";
        } catch (const std::exception&) {
            caught = "other";
        }
        CHECK(caught == "bubble");
    }
}
