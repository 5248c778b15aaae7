// Interpolator control map
#pragma once
#include <vector>

namespace jaspra {

// pi_sel[7:0] then pi_wt[63:0], 72 values. Slice s runs at code + 16 s and
// takes sel_a on pi_sel(2s) (0 ph0, 1 ph180), sel_b on pi_sel(2s+1)
// (0 ph90, 1 ph270) and its weights on pi_wt(16s) to pi_wt(16s+15). A is
// ph180 in quadrants 1 and 2, B is ph270 in quadrants 2 and 3, and the units
// on B count up in even quadrants and down in odd ones, so a quadrant change
// only switches an input that carries no weight. Throws outside 0 to 63.
std::vector<int> interpolator_controls(int code);

}  // namespace jaspra
