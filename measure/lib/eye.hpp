// Vertical PAM4 eye openings from samples and their sent levels
#pragma once
#include <cstddef>
#include <vector>

namespace jaspra {

// Each eye is the lowest sample of the level above minus the highest of the
// level below, so a closed eye is negative.
struct Eyes {
    double upper, middle, lower, worst;
};

Eyes vertical_eyes(const std::vector<double>& samples, const std::vector<int>& levels);

// Indices of the two samples that set each eye: the lowest of the level
// above and the highest of the level below. The first sample met keeps a tie.
struct EyeEdge {
    std::size_t above, below;
};
struct EyeEdges {
    EyeEdge upper, middle, lower;
};
EyeEdges eye_edges(const std::vector<double>& samples, const std::vector<int>& levels);

// (mean of the +3 samples - mean of the -3 samples) / 2
double outer_level(const std::vector<double>& samples, const std::vector<int>& levels);

}  // namespace jaspra
