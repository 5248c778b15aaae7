#include <algorithm>
#include <vector>

#include "check.hpp"
#include "compare.hpp"
#include "pam4.hpp"
#include "prbs.hpp"

using namespace jaspra;

namespace {

std::vector<int> victim(std::size_t count) { return gray_pam4(prbs(7, 0x7f, 2 * count)); }

// received[i] = sent[i - delay], with +3 before the first sent symbol arrives
std::vector<int> delayed(const std::vector<int>& sent, int delay) {
    std::vector<int> received(sent.size(), 3);
    for (std::size_t i = delay; i < sent.size(); ++i) received[i] = sent[i - delay];
    return received;
}

}  // namespace

TEST(compare_finds_known_shift) {
    auto sent = victim(160);
    for (int delay : {0, 5, 20}) {
        auto result = align_and_count(delayed(sent, delay), sent, 127, 20);
        CHECK(result.shift == delay);
        CHECK(result.errors == 0);
        CHECK(result.compared == 127);
        CHECK(result.runner_up_errors > 60);
    }
}

TEST(compare_counts_injected_errors_exactly) {
    auto sent = victim(160);
    auto received = delayed(sent, 7);

    // Three inside the compared window (the last 127 symbols), one before it
    for (int i : {33, 90, 159}) received[i] = received[i] == 1 ? -1 : 1;
    received[32] = received[32] == 3 ? -3 : 3;

    auto result = align_and_count(received, sent, 127, 12);
    CHECK(result.shift == 7);
    CHECK(result.errors == 3);
    CHECK(result.runner_up_errors > 60);
}

TEST(compare_runner_up_in_both_orders) {
    std::vector<int> sent{1, 3, -1, -3, 3, 1, -1, -3, 1, 3};

    // Window equals sent[6..9]: best shift 0, runner-up 2 errors at shift 4
    std::vector<int> early{0, 0, 0, 0, 0, 0, -1, -3, 1, 3};
    auto a = align_and_count(early, sent, 4, 6);
    CHECK(a.shift == 0 && a.errors == 0 && a.runner_up_errors == 2);

    // Window equals sent[2..5]: best shift 4, runner-up 2 errors at shift 0
    std::vector<int> late{0, 0, 0, 0, 0, 0, -1, -3, 3, 1};
    auto b = align_and_count(late, sent, 4, 6);
    CHECK(b.shift == 4 && b.errors == 0 && b.runner_up_errors == 2);
}

TEST(compare_tie_goes_to_smaller_shift_and_shows_in_runner_up) {
    std::vector<int> sent(40, 1);
    auto result = align_and_count(sent, sent, 20, 5);
    CHECK(result.shift == 0);
    CHECK(result.errors == 0 && result.runner_up_errors == 0);
}

TEST(compare_rejects_short_or_garbled_input) {
    auto sent = victim(40);
    CHECK_THROWS(align_and_count(sent, sent, 30, 11));
    CHECK(align_and_count(sent, sent, 30, 10).shift == 0);
    std::vector<int> longer = victim(41);
    CHECK_THROWS(align_and_count(longer, sent, 20, 5));
    CHECK_THROWS(align_and_count(sent, sent, 0, 5));
    CHECK_THROWS(align_and_count(sent, sent, 20, 0));
    CHECK_THROWS(align_and_count({}, {}, 1, 1));
}

TEST(compare_every_symbol_finds_the_shift) {
    std::vector<int> sent = {3, -1, 1, -3, -3, 1, 3, -1, 1, 3, -3, -1};
    std::vector<int> received = {0, 1, -1, 1};
    received.insert(received.end(), sent.begin(), sent.end());
    received.insert(received.end(), {1, -3, 3});
    received[4 + 6] = 1;  // one error, symbol 6

    Alignment alignment = align_every_symbol(received, sent);
    CHECK(alignment.shift == 4);
    CHECK(alignment.errors == 1);
    CHECK(alignment.compared == 12);
    CHECK(alignment.runner_up_errors > 1);

    // one shift only: the run ended too early for a runner-up
    std::vector<int> short_run(received.begin() + 4, received.begin() + 16);
    CHECK_THROWS(align_every_symbol(short_run, sent));
    CHECK_THROWS(align_every_symbol(received, {}));
}
