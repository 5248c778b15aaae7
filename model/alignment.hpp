// Worst aggressor alignment for the lane bench's symbols
#pragma once
#include <vector>

#include "analog.hpp"

namespace jaspra::model {

// The victim repeats every 127 symbols while the aggressors' patterns are
// 511 and 2047 symbols long, so a run that never stops sends each victim
// period against every pair of aggressor offsets once. The lane sends the
// victim from its first symbol with the aggressors from far_offset and
// near_offset of their patterns, aggressor_delay behind it.
struct AlignmentSearch {
    double delay = 0;
    int far_offset = 0;
    int near_offset = 0;
    double worst_eye = 0;  // volts, worst of the three vertical eyes there
    long long windows = 0;
};

// Symbols sent ahead of the compared window: the victim's, oldest first,
// and how many symbols of its pattern each aggressor sends before its offset
struct RunIn {
    std::vector<int> victim;
    int aggressor = 0;
};

// The lane bench's run-in (the victim's last symbols of its period and
// the aggressors' count) for the model's pulses. Throws when a pulse outlasts
// it, since the search would then leave out part of a tail.
RunIn lane_run_in(const Parameters& parameters);

// Noise-free search at one code over delays of k UI / delay_steps and
// every pair of offsets, for the finite victim whose symbol 0 starts at
// time zero and aggressors that send as many symbols from their offsets,
// each after its run-in. far_period and near_period hold one period of each
// pattern. The first window met keeps a tie.
AlignmentSearch search_alignment(const Parameters& parameters, int pi_code, const std::vector<int>& victim,
                                 const std::vector<int>& far_period, const std::vector<int>& near_period,
                                 int delay_steps = 64, const RunIn& run_in = {});

}  // namespace jaspra::model
