// Known answers for the interpolator control map
#include <cmath>

#include "check.hpp"
#include "interpolator.hpp"

using namespace jaspra;

namespace {

double slice_phase(const std::vector<int>& controls, int slice) {
    const int* select = &controls[4 * slice];
    double a = select[0] ? 0 : 180, b = select[2] ? 90 : 270;
    int on_b = 0;
    for (int unit = 0; unit < 16; ++unit) on_b += controls[16 + 16 * slice + unit];
    if (a == 0 && b == 270) a = 360;
    return ((16 - on_b) * a + on_b * b) / 16.0;
}

}  // namespace

TEST(interpolator_controls_give_code_times_step) {
    for (int code = 0; code < 64; ++code) {
        std::vector<int> controls = interpolator_controls(code);
        CHECK(controls.size() == 80u);
        for (int slice = 0; slice < 4; ++slice) {
            const int* select = &controls[4 * slice];
            CHECK(select[0] + select[1] == 1);
            CHECK(select[2] + select[3] == 1);
            double expected = std::fmod((code + 16 * slice) % 64 * 5.625, 360.0);
            double phase = std::fmod(slice_phase(controls, slice), 360.0);
            CHECK_NEAR(phase, expected, 1e-9);
        }
    }
}

TEST(interpolator_boundary_switches_only_unweighted_input) {
    // 15 to 16: B stays on ph90 and A moves from ph0 to ph180 with no unit on it
    std::vector<int> before = interpolator_controls(15), after = interpolator_controls(16);
    CHECK(before[0] == 1 && after[1] == 1);
    CHECK(before[2] == 1 && after[2] == 1);
    int on_b = 0;
    for (int unit = 0; unit < 16; ++unit) on_b += after[16 + unit];
    CHECK(on_b == 16);
    CHECK_THROWS(interpolator_controls(64));
    CHECK_THROWS(interpolator_controls(-1));
}
