#include "eye.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

namespace jaspra {

namespace {

struct Spread {
    double low = std::numeric_limits<double>::infinity();
    double high = -std::numeric_limits<double>::infinity();
    std::size_t lowest = 0, highest = 0;
    double sum = 0;
    int count = 0;
};

// Index 0..3 for -3, -1, +1, +3
std::vector<Spread> spread_by_level(const std::vector<double>& samples, const std::vector<int>& levels) {
    if (samples.size() != levels.size())
        throw std::runtime_error("eye: " + std::to_string(samples.size()) + " samples for " +
                                 std::to_string(levels.size()) + " levels");

    std::vector<Spread> spread(4);
    for (std::size_t i = 0; i < samples.size(); ++i) {
        int level = levels[i];
        if (level != -3 && level != -1 && level != 1 && level != 3)
            throw std::runtime_error("eye: " + std::to_string(level) + " is not a PAM4 level");
        if (!std::isfinite(samples[i])) throw std::runtime_error("eye: sample " + std::to_string(i) + " is not finite");

        Spread& s = spread[(level + 3) / 2];
        if (samples[i] < s.low) {
            s.low = samples[i];
            s.lowest = i;
        }
        if (samples[i] > s.high) {
            s.high = samples[i];
            s.highest = i;
        }
        s.sum += samples[i];
        ++s.count;
    }

    const char* names[4] = {"-3", "-1", "+1", "+3"};
    for (int i = 0; i < 4; ++i)
        if (spread[i].count == 0) throw std::runtime_error(std::string("eye: no samples of level ") + names[i]);
    return spread;
}

}  // namespace

Eyes vertical_eyes(const std::vector<double>& samples, const std::vector<int>& levels) {
    auto spread = spread_by_level(samples, levels);

    Eyes eyes;
    eyes.upper = spread[3].low - spread[2].high;
    eyes.middle = spread[2].low - spread[1].high;
    eyes.lower = spread[1].low - spread[0].high;
    eyes.worst = std::min({eyes.upper, eyes.middle, eyes.lower});
    return eyes;
}

EyeEdges eye_edges(const std::vector<double>& samples, const std::vector<int>& levels) {
    auto spread = spread_by_level(samples, levels);
    return {{spread[3].lowest, spread[2].highest},
            {spread[2].lowest, spread[1].highest},
            {spread[1].lowest, spread[0].highest}};
}

double outer_level(const std::vector<double>& samples, const std::vector<int>& levels) {
    auto spread = spread_by_level(samples, levels);
    return (spread[3].sum / spread[3].count - spread[0].sum / spread[0].count) / 2;
}

}  // namespace jaspra
