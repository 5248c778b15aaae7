// Interpolator control map
#pragma once
#include <vector>

namespace jaspra {

// pi_sel (a0 a180 b90 b270 for each slice) then pi_wt (16 for each slice),
// slice s at code + 16 s. A is ph0 in quadrants 0 and 3, B is ph90 in
// quadrants 0 and 1, and the units on B count up in even quadrants and
// down in odd ones, so a quadrant change only switches an input that
// carries no weight.
std::vector<int> interpolator_controls(int code);

}  // namespace jaspra
