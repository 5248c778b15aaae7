#include <cmath>
#include <vector>

#include "check.hpp"
#include "eye.hpp"

using namespace jaspra;

namespace {

struct Band {
    double low, high;
};

// Three samples a level, interleaved, with the extremes in the middle of the list
void build(const Band bands[4], std::vector<double>& samples, std::vector<int>& levels) {
    const int level_of[4] = {-3, -1, 1, 3};
    samples.clear();
    levels.clear();
    for (int pass = 0; pass < 3; ++pass)
        for (int i : {2, 0, 3, 1}) {
            const Band& band = bands[i];
            double value = pass == 0 ? (band.low + band.high) / 2 : pass == 1 ? band.low : band.high;
            samples.push_back(value);
            levels.push_back(level_of[i]);
        }
    samples.push_back((bands[0].low + bands[0].high) / 2);
    levels.push_back(-3);
}

Eyes eyes_of(const Band bands[4]) {
    std::vector<double> samples;
    std::vector<int> levels;
    build(bands, samples, levels);
    return vertical_eyes(samples, levels);
}

}  // namespace

TEST(eye_openings_known_answer) {
    Band bands[4] = {{-0.32, -0.28}, {-0.11, -0.07}, {0.06, 0.10}, {0.26, 0.30}};
    auto eyes = eyes_of(bands);
    CHECK_NEAR(eyes.upper, 0.16, 1e-12);
    CHECK_NEAR(eyes.middle, 0.13, 1e-12);
    CHECK_NEAR(eyes.lower, 0.17, 1e-12);
    CHECK_NEAR(eyes.worst, 0.13, 1e-12);
}

TEST(eye_worst_is_each_eye_in_turn) {
    Band upper_worst[4] = {{-0.32, -0.28}, {-0.11, -0.07}, {0.06, 0.20}, {0.26, 0.30}};
    auto a = eyes_of(upper_worst);
    CHECK_NEAR(a.upper, 0.06, 1e-12);
    CHECK_NEAR(a.middle, 0.13, 1e-12);
    CHECK_NEAR(a.lower, 0.17, 1e-12);
    CHECK_NEAR(a.worst, 0.06, 1e-12);

    Band middle_worst[4] = {{-0.32, -0.28}, {-0.11, 0.02}, {0.06, 0.10}, {0.26, 0.30}};
    auto b = eyes_of(middle_worst);
    CHECK_NEAR(b.middle, 0.04, 1e-12);
    CHECK_NEAR(b.worst, 0.04, 1e-12);

    Band lower_worst[4] = {{-0.32, -0.20}, {-0.11, -0.07}, {0.06, 0.10}, {0.26, 0.30}};
    auto c = eyes_of(lower_worst);
    CHECK_NEAR(c.upper, 0.16, 1e-12);
    CHECK_NEAR(c.middle, 0.13, 1e-12);
    CHECK_NEAR(c.lower, 0.09, 1e-12);
    CHECK_NEAR(c.worst, 0.09, 1e-12);
}

TEST(eye_closed_is_negative) {
    Band bands[4] = {{-0.32, -0.28}, {-0.11, -0.07}, {0.06, 0.25}, {0.20, 0.30}};
    auto eyes = eyes_of(bands);
    CHECK_NEAR(eyes.upper, -0.05, 1e-12);
    CHECK_NEAR(eyes.worst, -0.05, 1e-12);
}

TEST(eye_inverted_polarity_closes_every_eye) {
    Band bands[4] = {{-0.32, -0.28}, {-0.11, -0.07}, {0.06, 0.10}, {0.26, 0.30}};
    std::vector<double> samples;
    std::vector<int> levels;
    build(bands, samples, levels);
    for (double& sample : samples) sample = -sample;
    auto eyes = vertical_eyes(samples, levels);
    CHECK_NEAR(eyes.upper, -0.24, 1e-12);
    CHECK_NEAR(eyes.middle, -0.21, 1e-12);
    CHECK_NEAR(eyes.lower, -0.25, 1e-12);
    CHECK_NEAR(outer_level(samples, levels), -0.29, 1e-12);
}

TEST(eye_outer_level_is_half_the_outer_distance) {
    std::vector<double> samples{0.31, -0.25, 0.29, 0.1, -0.27, -0.1, 0.30};
    std::vector<int> levels{3, -3, 3, 1, -3, -1, 3};
    CHECK_NEAR(outer_level(samples, levels), (0.30 + 0.26) / 2, 1e-12);
}

TEST(eye_rejects_garbled_input) {
    std::vector<double> samples{0.3, 0.1, -0.1, -0.3};
    std::vector<int> levels{3, 1, -1, -3};
    CHECK_NEAR(vertical_eyes(samples, levels).worst, 0.2, 1e-12);

    CHECK_THROWS(vertical_eyes({0.3, 0.1, -0.1}, levels));
    CHECK_THROWS(vertical_eyes(samples, {3, 1, -1, 2}));
    CHECK_THROWS(vertical_eyes(samples, {3, 1, 0, -3}));
    CHECK_THROWS(vertical_eyes(samples, {3, 1, -1, -1}));
    CHECK_THROWS(vertical_eyes({}, {}));
    CHECK_THROWS(vertical_eyes({0.3, 0.1, NAN, -0.3}, levels));
    CHECK_THROWS(outer_level(samples, {3, 1, 1, -3}));
    CHECK_THROWS(outer_level({0.3}, {3}));
}

TEST(eye_edges_name_the_samples_that_set_each_eye) {
    // +3 at 0.28 and 0.33, +1 at 0.12 and 0.07, -1 at -0.09 and -0.13, -3 at -0.31 and -0.26
    std::vector<double> samples = {0.28, 0.33, 0.12, 0.07, -0.09, -0.13, -0.31, -0.26};
    std::vector<int> levels = {3, 3, 1, 1, -1, -1, -3, -3};
    EyeEdges edges = eye_edges(samples, levels);
    CHECK(edges.upper.above == 0 && edges.upper.below == 2);
    CHECK(edges.middle.above == 3 && edges.middle.below == 4);
    CHECK(edges.lower.above == 5 && edges.lower.below == 7);

    // the same values in the other order within each level
    std::vector<double> swapped = {0.33, 0.28, 0.07, 0.12, -0.13, -0.09, -0.26, -0.31};
    EyeEdges other = eye_edges(swapped, levels);
    CHECK(other.upper.above == 1 && other.upper.below == 3);
    CHECK(other.middle.above == 2 && other.middle.below == 5);
    CHECK(other.lower.above == 4 && other.lower.below == 6);

    // a tie goes to the first sample met
    CHECK(eye_edges({0.3, 0.3, 0.1, -0.1, -0.3}, {3, 3, 1, -1, -3}).upper.above == 0);

    CHECK_THROWS(eye_edges(samples, {3, 3, 1, 1, -1, -1, -3}));
    CHECK_THROWS(eye_edges({0.3, 0.1, -0.1}, {3, 1, -1}));
    CHECK_THROWS(eye_edges({0.3, 0.1, NAN, -0.3}, {3, 1, -1, -3}));
}
