// Known answers for the search of the worst aggressor alignment
#include <cmath>
#include <vector>

#include "alignment.hpp"
#include "analog.hpp"
#include "bench.hpp"
#include "check.hpp"
#include "decks.hpp"

using namespace jaspra;
using namespace jaspra::model;

namespace {

constexpr double grid = ui / 64;

// Victim pulse of 0.3 V for one UI and 0.03 V for the next, so a symbol's
// sample also holds a tenth of the symbol before it
Pulse victim_with_post_cursor() {
    Pulse pulse;
    pulse.step = grid;
    for (int i = 0; i < 3 * 64; ++i) pulse.volts.push_back(i < 64 ? 0.3 : i < 128 ? 0.03 : 0.0);
    return pulse;
}

// Spike of height volts peaking at grid point peak, two points either side
Pulse spike(double volts, int peak) {
    Pulse pulse;
    pulse.step = grid;
    pulse.volts.assign(2 * 64, 0.0);
    for (int i = -2; i <= 2; ++i) pulse.volts[peak + i] = volts * (3 - std::abs(i)) / 3;
    return pulse;
}

// Code c lands exactly c steps after ck0, which is at time zero
Parameters lane_of(const Pulse& victim, const Pulse& far, const Pulse& near) {
    Parameters p;
    p.victim = victim;
    p.far = far;
    p.near = near;
    for (int c = 0; c < pi_codes; ++c) p.pi_delay[c] = c * pi_step;
    p.ck0_first_edge = 0;
    return p;
}

}  // namespace

TEST(alignment_finds_a_planted_window) {
    // Code 8 samples 16/64 UI into each symbol. A spike peaking 6/64 UI
    // after its launch lands on the sample of the victim symbol of the same
    // index at a delay of 10/64 UI, and nowhere else at full height.
    // Victim +3 +1 -1 -3 samples at 0.30, 0.13, -0.09 and -0.31 V, so the
    // upper eye (0.17 V) is the smallest. The far aggressor's one -3 among
    // +1s pulls a sample down by 4a/3, the near aggressor's one +3 pushes
    // one up by 2b/3, and the worst window puts the -3 under the +3 symbol
    // and the +3 under the +1 symbol: 0.17 - 0.04 - 0.01 = 0.12 V.
    std::vector<int> victim = {3, 1, -1, -3};
    std::vector<int> far = {1, 1, 1, 1, -3, 1, 1};
    std::vector<int> near = {1, 1, 1, 1, 1, 1, 1, 1, 1, 3, 1};
    Parameters p = lane_of(victim_with_post_cursor(), spike(0.03, 6), spike(0.015, 6));
    AlignmentSearch found = search_alignment(p, 8, victim, far, near);
    CHECK_NEAR(found.delay, 10 * grid, 1e-16);
    CHECK(found.far_offset == 4);
    CHECK(found.near_offset == 8);
    CHECK_NEAR(found.worst_eye, 0.12, 1e-9);
    CHECK(found.windows == 64LL * 7 * 11);

    // the same eye from the lane model itself on the patterns the lane sends
    std::vector<int> far_sent = {-3, 1, 1, 1}, near_sent = {1, 3, 1, 1};
    CHECK_NEAR(model_eyes(p, 8, found.delay, victim, far_sent, near_sent, 0, 4).worst, 0.12, 1e-9);

    // aggressor roles swapped: the near aggressor's -3 now goes under the +3
    // symbol and the far aggressor's +3 under the +1 symbol
    p = lane_of(victim_with_post_cursor(), spike(0.015, 6), spike(0.03, 6));
    std::vector<int> far_up = {1, 1, 3, 1, 1, 1, 1}, near_down = {1, 1, 1, 1, 1, -3, 1, 1, 1, 1, 1};
    found = search_alignment(p, 8, victim, far_up, near_down);
    CHECK(found.far_offset == 1);
    CHECK(found.near_offset == 5);
    CHECK_NEAR(found.worst_eye, 0.12, 1e-9);
}

TEST(alignment_matches_the_lane_model_everywhere) {
    // broad pulses on short periods, every window checked one at a time
    Pulse victim = victim_with_post_cursor(), far, near;
    far.step = near.step = grid;
    for (int i = 0; i < 4 * 64; ++i) {
        far.volts.push_back(0.02 * std::exp(-i / 70.0) * std::sin(i / 20.0));
        near.volts.push_back(0.015 * std::exp(-i / 40.0) * std::cos(i / 15.0));
    }
    Parameters p = lane_of(victim, far, near);
    std::vector<int> sent = victim_levels(40);
    std::vector<int> far_period = far_aggressor_levels(7), near_period = near_aggressor_levels(11);
    AlignmentSearch found = search_alignment(p, 21, sent, far_period, near_period, 8);

    double worst = 1e9;
    int worst_far = -1, worst_near = -1;
    double worst_delay = -1;
    for (int step = 0; step < 8; ++step)
        for (int a = 0; a < 7; ++a)
            for (int b = 0; b < 11; ++b) {
                std::vector<int> far_sent, near_sent;
                for (int j = 0; j < 40; ++j) {
                    far_sent.push_back(far_period[(j + a) % 7]);
                    near_sent.push_back(near_period[(j + b) % 11]);
                }
                double eye = model_eyes(p, 21, step * ui / 8, sent, far_sent, near_sent, 0, 40).worst;
                if (eye < worst) {
                    worst = eye;
                    worst_far = a;
                    worst_near = b;
                    worst_delay = step * ui / 8;
                }
            }
    CHECK_NEAR(found.worst_eye, worst, 1e-12);
    CHECK(found.far_offset == worst_far);
    CHECK(found.near_offset == worst_near);
    CHECK_NEAR(found.delay, worst_delay, 1e-16);
    CHECK(worst < 0.17 - 0.01);
}

TEST(alignment_refuses_bad_input) {
    Parameters p = lane_of(victim_with_post_cursor(), spike(0.03, 6), spike(0.015, 6));
    std::vector<int> victim = {3, 1, -1, -3}, far = {1, -3, 3}, near = {-1, 1};
    CHECK_THROWS(search_alignment(p, 8, victim, {}, near));
    CHECK_THROWS(search_alignment(p, 8, victim, far, {}));
    CHECK_THROWS(search_alignment(p, 8, {}, far, near));
    CHECK_THROWS(search_alignment(p, 8, victim, {1, 0, 3}, near));
    CHECK_THROWS(search_alignment(p, 8, victim, far, near, 0));
    CHECK_THROWS(search_alignment(p, 8, {3, 1, 1, -3}, far, near));
}
