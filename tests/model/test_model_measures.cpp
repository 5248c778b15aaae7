// Known answers for the model's own measurements
#include <cmath>

#include "analog.hpp"
#include "check.hpp"
#include "controls.hpp"
#include "decks.hpp"
#include "eye.hpp"
#include "measures.hpp"

using namespace jaspra;
using namespace jaspra::model;

namespace {

// Word of sixteen symbols, s0 in the top bits, Gray coded
uint32_t pack_word(const std::vector<int>& levels) {
    uint32_t word = 0;
    for (int level : levels) {
        int msb = level > 0, lsb = level == 1 || level == -1;
        word = (word << 2) | (msb << 1) | lsb;
    }
    return word;
}

// Select and weight bits of one slice at a code, written out from the code map
void encode(int code, int slice, uint8_t& pi_sel, uint64_t& pi_wt) {
    int quadrant = code / 16, fine = code % 16;
    int a = quadrant == 1 || quadrant == 2, b = quadrant >= 2;
    int units = quadrant % 2 == 0 ? fine : 16 - fine;
    pi_sel |= static_cast<uint8_t>((a << (2 * slice)) | (b << (2 * slice + 1)));
    for (int k = 0; k < units; ++k) pi_wt |= uint64_t{1} << (16 * slice + k);
}

}  // namespace

TEST(model_word_levels_oldest_first) {
    std::vector<int> levels = {3, 1, -1, -3, -3, -1, 1, 3, 1, 1, -3, 3, -1, -1, 3, -3};
    CHECK(word_levels(pack_word(levels)) == levels);
    // 0b10 in the top bits is +3 for s0, and 0b00 at the bottom is -3 for s15
    CHECK(word_levels(0x80000000u).front() == 3);
    CHECK(word_levels(0x80000000u).back() == -3);
}

TEST(model_checker_counts_errors_after_alignment) {
    std::vector<int> pattern = victim_levels(127);
    SymbolChecker checker(pattern, 64);
    // start 40 symbols into the pattern, run 500 symbols, flip three
    for (int i = 0; i < 500; ++i) {
        int level = pattern[(40 + i) % 127];
        if (i == 100 || i == 250 || i == 499) level = level == 3 ? 1 : 3;
        checker.add(level);
    }
    CHECK(checker.aligned());
    CHECK(checker.offset() == 40);
    CHECK(checker.compared() == 500 - 64);
    CHECK(checker.errors() == 3);
}

TEST(model_checker_counts_a_slip) {
    std::vector<int> pattern = victim_levels(127);
    SymbolChecker checker(pattern, 64);
    int received = 0;
    for (int i = 0; i < 400; ++i) {
        if (i == 200) ++received;  // one symbol lost
        checker.add(pattern[received++ % 127]);
    }
    CHECK(checker.errors() > 50);
}

TEST(model_checker_aligns_after_garbage) {
    // 100 garbage symbols, then the pattern from symbol 10 on: the first
    // window fails, the second holds garbage and pattern, the third is clean
    std::vector<int> pattern = victim_levels(127);
    SymbolChecker checker(pattern, 64);
    for (int i = 0; i < 100; ++i) checker.add(i % 2 ? 3 : -3);
    for (int i = 0; i < 400; ++i) checker.add(pattern[(10 + i) % 127]);
    CHECK(checker.aligned());
    CHECK(checker.searches() == 3);
    CHECK(checker.offset() == (10 + 28) % 127);
    CHECK(checker.compared() == 500 - 192);
    CHECK(checker.errors() == 0);
}

TEST(model_checker_refuses_garbage) {
    std::vector<int> pattern = victim_levels(127);
    SymbolChecker checker(pattern, 64);
    for (int i = 0; i < 300; ++i) checker.add(i % 2 ? 3 : -3);
    CHECK(!checker.aligned());
    CHECK(checker.received() == 300);
    CHECK(checker.searches() == 4);
    CHECK(checker.compared() == 0);
    CHECK_THROWS(checker.errors());
    CHECK_THROWS(checker.add(2));
    CHECK_THROWS(SymbolChecker({}, 64));
}

TEST(model_lock_losses) {
    LockWatch watch;
    for (bool lock : {false, false, true, true, false, true, false, false, true}) watch.add(lock);
    CHECK(watch.ever_locked());
    CHECK(watch.losses() == 2);

    LockWatch never;
    for (int i = 0; i < 10; ++i) never.add(false);
    CHECK(!never.ever_locked());
    CHECK(never.losses() == 0);
}

TEST(model_dwell_code_both_orders) {
    CHECK(dwell_code({9, 8, 9, 10, 9, 8}) == 9);
    CHECK(dwell_code({8, 9, 8, 10, 8, 9}) == 8);
    // a tie goes to the code met first, whichever it is
    CHECK(dwell_code({5, 6, 6, 5}) == 5);
    CHECK(dwell_code({6, 5, 5, 6}) == 6);
    CHECK_THROWS(dwell_code({}));
    CHECK_THROWS(dwell_code({3, 64}));
}

TEST(model_limit_cycle_half_range_across_the_wrap) {
    // 62 63 0 1 is a run of four codes, three steps peak to peak
    CHECK_NEAR(code_half_range({62, 63, 0, 1, 0, 63}), 1.5, 1e-12);
    CHECK_NEAR(code_half_range({1, 0, 63, 62, 63, 0}), 1.5, 1e-12);
    CHECK_NEAR(code_half_range({20, 20, 20}), 0.0, 1e-12);
    CHECK_NEAR(phase_half_range_steps({0.0, 4 * pi_step, 2 * pi_step}), 2.0, 1e-9);
    CHECK_THROWS(code_half_range({}));
}

TEST(model_code_step_is_shortest) {
    CHECK(code_step(63, 0) == 1);
    CHECK(code_step(0, 63) == -1);
    CHECK(code_step(10, 40) == 30);
    CHECK(code_step(40, 10) == -30);
}

TEST(model_slice_code_decode) {
    // every code on every slice, and the four slices at their own codes
    for (int code = 0; code < 64; ++code)
        for (int slice = 0; slice < 4; ++slice) {
            uint8_t sel = 0;
            uint64_t wt = 0;
            encode(code, slice, sel, wt);
            CHECK(slice_code(sel, wt, slice) == code);
        }
    uint8_t sel = 0;
    uint64_t wt = 0;
    for (int slice = 0; slice < 4; ++slice) encode((21 + 16 * slice) % 64, slice, sel, wt);
    Controls controls = decode_controls(sel, wt, 7, 0, false);
    CHECK(controls.slice_code[0] == 21 && controls.slice_code[1] == 37);
    CHECK(controls.slice_code[2] == 53 && controls.slice_code[3] == 5);

    // code 3: A ph0, B ph90, three units; code 29: A ph180, B ph90, three units
    CHECK(slice_code(0x00, 0x7, 0) == 3);
    CHECK(slice_code(0x01, 0x7, 0) == 29);
    // quadrant 2 counts up from ph180, quadrant 3 down towards ph0
    CHECK(slice_code(0x03, 0x7, 0) == 35);
    CHECK(slice_code(0x02, 0x7, 0) == 61);
}

TEST(model_slice_code_refuses_bad_weights) {
    CHECK_THROWS(slice_code(0, 0x5, 0));             // a hole
    CHECK_THROWS(slice_code(0, 0x2, 1 - 1));         // first unit off
    CHECK_THROWS(slice_code(0, uint64_t{0x9} << 16, 1));
    CHECK_THROWS(slice_code(0, 0, 4));
}

TEST(model_trim_and_dac_decode) {
    // slicer 0 at +5 (sign set), slicer 7 at -12, slicer 3 at -0
    uint64_t trim = (0x20ull | 5) | (uint64_t{12} << 42);
    CHECK(signed_trim(trim, 0) == 5);
    CHECK(signed_trim(trim, 7) == -12);
    CHECK(signed_trim(trim, 3) == 0);
    CHECK_THROWS(signed_trim(trim, 8));
    CHECK_THROWS(decode_controls(0, 0, 32, 0, false));
}

TEST(model_cursors_of_a_triangle) {
    // a pulse rising 0 to 1 V over 2 UI and falling to 0 over the next 2 UI
    Pulse pulse;
    pulse.step = ui / 64;
    for (int i = 0; i <= 256; ++i) pulse.volts.push_back(i <= 128 ? i / 128.0 : (256 - i) / 128.0);
    Cursors at_peak = cursors_at(pulse, 2 * ui);
    CHECK_NEAR(at_peak.main, 1.0, 1e-12);
    CHECK_NEAR(at_peak.pre, 0.5, 1e-12);
    CHECK_NEAR(at_peak.post1, 0.5, 1e-12);
    CHECK_NEAR(at_peak.post2, 0.0, 1e-12);
    Cursors early = cursors_at(pulse, 1.5 * ui);
    CHECK_NEAR(early.main, 0.75, 1e-12);
    CHECK_NEAR(early.pre, 0.25, 1e-12);
    CHECK_NEAR(early.post1, 0.75, 1e-12);
    CHECK_THROWS(cursors_at(Pulse{}, 0));
}
