// Known answers for the interpolator control map
#include <cmath>

#include "check.hpp"
#include "interpolator.hpp"

using namespace jaspra;

namespace {

int units_on_b(const std::vector<int>& controls, int slice) {
    int on_b = 0;
    for (int unit = 0; unit < 16; ++unit) on_b += controls[8 + 16 * slice + unit];
    return on_b;
}

// Phase in degrees of the clock period, from the slice's controls alone
double slice_phase(const std::vector<int>& controls, int slice) {
    double a = controls[2 * slice] ? 180 : 0, b = controls[2 * slice + 1] ? 270 : 90;
    if (a == 0 && b == 270) a = 360;
    int on_b = units_on_b(controls, slice);
    return ((16 - on_b) * a + on_b * b) / 16.0;
}

}  // namespace

TEST(interpolator_controls_give_code_times_step) {
    for (int code = 0; code < 64; ++code) {
        std::vector<int> controls = interpolator_controls(code);
        CHECK(controls.size() == 72u);
        for (int value : controls) CHECK(value == 0 || value == 1);
        for (int slice = 0; slice < 4; ++slice) {
            double expected = (code + 16 * slice) % 64 * 5.625;
            double phase = std::fmod(slice_phase(controls, slice), 360.0);
            CHECK_NEAR(phase, expected, 1e-9);
        }
    }
}

TEST(interpolator_controls_known_codes) {
    // code 0: slice 0 on ph0 alone, slice 1 on ph90 alone (code 16, A on ph180)
    std::vector<int> zero = interpolator_controls(0);
    CHECK(zero[0] == 0 && zero[1] == 0 && units_on_b(zero, 0) == 0);
    CHECK(zero[2] == 1 && zero[3] == 0 && units_on_b(zero, 1) == 16);
    CHECK(zero[4] == 1 && zero[5] == 1 && units_on_b(zero, 2) == 0);
    CHECK(zero[6] == 0 && zero[7] == 1 && units_on_b(zero, 3) == 16);

    // code 5 against 59: 5 units on B in quadrant 0, 16 - 11 in quadrant 3
    std::vector<int> five = interpolator_controls(5), late = interpolator_controls(59);
    CHECK(units_on_b(five, 0) == 5 && five[8 + 4] == 1 && five[8 + 5] == 0);
    CHECK(late[0] == 0 && late[1] == 1 && units_on_b(late, 0) == 5);
    CHECK_NEAR(slice_phase(five, 0), 28.125, 1e-9);
    CHECK_NEAR(slice_phase(late, 0), 331.875, 1e-9);
}

TEST(interpolator_boundary_switches_only_unweighted_input) {
    for (int code = 0; code < 64; ++code) {
        int next = (code + 1) % 64;
        std::vector<int> before = interpolator_controls(code), after = interpolator_controls(next);
        for (int slice = 0; slice < 4; ++slice) {
            bool a_changes = before[2 * slice] != after[2 * slice];
            bool b_changes = before[2 * slice + 1] != after[2 * slice + 1];
            CHECK(!(a_changes && b_changes));
            int on_b_before = units_on_b(before, slice), on_b_after = units_on_b(after, slice);
            CHECK(std::abs(on_b_after - on_b_before) == 1);
            // A changes only where it carries no unit, B only where it carries none
            if (a_changes) CHECK(on_b_before == 16 || on_b_after == 16);
            if (b_changes) CHECK(on_b_before == 0 || on_b_after == 0);
            bool boundary = (code + 16 * slice) % 16 == 15;
            CHECK((a_changes || b_changes) == boundary);
        }
    }

    // 15 to 16: A moves from ph0 to ph180 with every unit on B, B stays on ph90
    std::vector<int> before = interpolator_controls(15), after = interpolator_controls(16);
    CHECK(before[0] == 0 && after[0] == 1);
    CHECK(before[1] == 0 && after[1] == 0);
    CHECK(units_on_b(after, 0) == 16 && units_on_b(before, 0) == 15);

    // 63 to 0: B moves from ph270 to ph90 with no unit on it
    before = interpolator_controls(63), after = interpolator_controls(0);
    CHECK(before[1] == 1 && after[1] == 0 && before[0] == 0 && after[0] == 0);
    CHECK(units_on_b(before, 0) == 1 && units_on_b(after, 0) == 0);
}

TEST(interpolator_controls_reject_codes_out_of_range) {
    CHECK_THROWS(interpolator_controls(64));
    CHECK_THROWS(interpolator_controls(-1));
    CHECK_THROWS(interpolator_controls(1000));
}
