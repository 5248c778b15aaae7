#include "compare.hpp"

#include <limits>
#include <stdexcept>
#include <string>

namespace jaspra {

Alignment align_and_count(const std::vector<int>& received, const std::vector<int>& sent, int compare_count,
                          int max_shift) {
    long received_count = static_cast<long>(received.size());
    long sent_count = static_cast<long>(sent.size());
    if (compare_count < 1) throw std::runtime_error("compare: compare_count must be at least 1");
    if (max_shift < 1) throw std::runtime_error("compare: max_shift must be at least 1 to give a runner-up");
    if (received_count - compare_count < max_shift)
        throw std::runtime_error("compare: " + std::to_string(received_count) + " received symbols are too few for " +
                                 std::to_string(compare_count) + " compared at shifts up to " +
                                 std::to_string(max_shift));
    if (received_count > sent_count)
        throw std::runtime_error("compare: " + std::to_string(received_count) + " received symbols but only " +
                                 std::to_string(sent_count) + " sent");

    Alignment best{0, std::numeric_limits<int>::max(), compare_count, std::numeric_limits<int>::max()};
    long first = received_count - compare_count;
    for (int shift = 0; shift <= max_shift; ++shift) {
        int errors = 0;
        for (long i = first; i < received_count; ++i)
            if (received[i] != sent[i - shift]) ++errors;

        if (errors < best.errors) {
            best.runner_up_errors = best.errors;
            best.errors = errors;
            best.shift = shift;
        } else if (errors < best.runner_up_errors) {
            best.runner_up_errors = errors;
        }
    }
    return best;
}

Alignment align_every_symbol(const std::vector<int>& received, const std::vector<int>& sent) {
    long received_count = static_cast<long>(received.size());
    long sent_count = static_cast<long>(sent.size());
    if (sent_count < 1) throw std::runtime_error("compare: nothing sent");
    if (received_count - sent_count < 1)
        throw std::runtime_error("compare: " + std::to_string(received_count) + " received symbols are too few for " +
                                 std::to_string(sent_count) + " sent at two alignments");

    int compared = static_cast<int>(sent_count);
    Alignment best{0, std::numeric_limits<int>::max(), compared, std::numeric_limits<int>::max()};
    for (long shift = 0; shift + sent_count <= received_count; ++shift) {
        int errors = 0;
        for (long k = 0; k < sent_count; ++k)
            if (received[k + shift] != sent[k]) ++errors;

        if (errors < best.errors) {
            best.runner_up_errors = best.errors;
            best.errors = errors;
            best.shift = static_cast<int>(shift);
        } else if (errors < best.runner_up_errors) {
            best.runner_up_errors = errors;
        }
    }
    return best;
}

}  // namespace jaspra
