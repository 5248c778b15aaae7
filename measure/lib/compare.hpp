// Symbol alignment and error count between received and sent streams
#pragma once
#include <vector>

namespace jaspra {

// received[i] is compared with sent[i - shift] over the last compare_count
// received symbols, for every shift from 0 to max_shift. The lowest error
// count wins and ties go to the smaller shift. runner_up_errors is the best
// count among the other shifts, so a caller can refuse an alignment that is
// not clearly better than the next one.
struct Alignment {
    int shift;
    int errors;
    int compared;
    int runner_up_errors;
};

// Throws unless max_shift >= 1, every shift finds a sent symbol for every
// compared one (received.size() - compare_count >= max_shift and
// received.size() <= sent.size()), and compare_count >= 1.
Alignment align_and_count(const std::vector<int>& received, const std::vector<int>& sent, int compare_count,
                          int max_shift);

// Every sent symbol against received[k + shift], for every shift from 0 to
// received.size() - sent.size(), with the same choice and runner-up as
// above. Throws unless at least two shifts fit, so that a run too short to
// deliver the last symbol fails instead of comparing fewer.
Alignment align_every_symbol(const std::vector<int>& received, const std::vector<int>& sent);

}  // namespace jaspra
