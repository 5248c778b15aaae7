// Known answers for the phase-margin scan of the lane
#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "phase_scan.hpp"

using namespace jaspra;

namespace {

constexpr double ui = 500e-12;
constexpr double first = 1e-9;
constexpr double side = 100e-12;

// Eye-node value of each symbol 100 ps early, at its instant and 100 ps late.
// Each level has two symbols, and which of them is the extreme changes from
// one of the three times to the next.
struct Symbol {
    int level;
    double early, centre, late;
};
const std::vector<Symbol> symbols = {
    {3, 0.26, 0.30, 0.22},     {-1, -0.10, -0.09, -0.02}, {1, 0.12, 0.10, 0.05},   {-3, -0.27, -0.29, -0.17},
    {-3, -0.23, -0.32, -0.26}, {1, 0.08, 0.13, 0.09},     {-1, -0.03, -0.11, -0.12}, {3, 0.24, 0.31, 0.25},
};

// Piecewise linear through the three points of every symbol, 0 to 5 ns
Waveform three_point_eye() {
    Waveform wave;
    wave.names = {"time", "clk", "eye"};
    wave.columns.resize(3);
    auto point = [&](double t, double value) {
        wave.columns[0].push_back(t);
        wave.columns[1].push_back(0.0);
        wave.columns[2].push_back(value);
    };
    point(0, 0);
    for (std::size_t k = 0; k < symbols.size(); ++k) {
        double instant = first + k * ui;
        point(instant - side, symbols[k].early);
        point(instant, symbols[k].centre);
        point(instant + side, symbols[k].late);
    }
    point(5e-9, 0);
    return wave;
}

std::vector<double> instants() {
    std::vector<double> result;
    for (std::size_t k = 0; k < symbols.size(); ++k) result.push_back(first + k * ui);
    return result;
}

std::vector<int> levels() {
    std::vector<int> result;
    for (const auto& symbol : symbols) result.push_back(symbol.level);
    return result;
}

void check_row(const PhaseScanRow& row, double offset, const double eyes[4], const double margins[6]) {
    CHECK_NEAR(row.offset, offset, 1e-18);
    CHECK_NEAR(row.eyes.upper, eyes[0], 1e-12);
    CHECK_NEAR(row.eyes.middle, eyes[1], 1e-12);
    CHECK_NEAR(row.eyes.lower, eyes[2], 1e-12);
    CHECK_NEAR(row.eyes.worst, eyes[3], 1e-12);
    CHECK_NEAR(row.margins.upper.above, margins[0], 1e-12);
    CHECK_NEAR(row.margins.upper.below, margins[1], 1e-12);
    CHECK_NEAR(row.margins.middle.above, margins[2], 1e-12);
    CHECK_NEAR(row.margins.middle.below, margins[3], 1e-12);
    CHECK_NEAR(row.margins.lower.above, margins[4], 1e-12);
    CHECK_NEAR(row.margins.lower.below, margins[5], 1e-12);
}

}  // namespace

TEST(phase_scan_known_answer_at_five_offsets) {
    auto rows = phase_scan(three_point_eye(), "eye", instants(), levels(), 0.19, -100e-12, 100e-12, 50e-12);
    CHECK(rows.size() == 5);

    // eyes upper, middle, lower, worst; margins above and below at +0.19, 0, -0.19
    const double early_eyes[] = {0.12, 0.11, 0.13, 0.11};
    const double early_margins[] = {0.05, 0.07, 0.08, 0.03, 0.09, 0.04};
    check_row(rows[0], -100e-12, early_eyes, early_margins);

    const double before_eyes[] = {0.165, 0.175, 0.18, 0.165};
    const double before_margins[] = {0.085, 0.08, 0.105, 0.07, 0.095, 0.085};
    check_row(rows[1], -50e-12, before_eyes, before_margins);

    const double centre_eyes[] = {0.17, 0.19, 0.18, 0.17};
    const double centre_margins[] = {0.11, 0.06, 0.10, 0.09, 0.08, 0.10};
    check_row(rows[2], 0, centre_eyes, centre_margins);

    const double after_eyes[] = {0.15, 0.13, 0.115, 0.115};
    const double after_margins[] = {0.07, 0.08, 0.075, 0.055, 0.075, 0.04};
    check_row(rows[3], 50e-12, after_eyes, after_margins);

    // the lower -0.19 level is crossed: a wrong decision
    const double late_eyes[] = {0.13, 0.07, 0.05, 0.05};
    const double late_margins[] = {0.03, 0.10, 0.05, 0.02, 0.07, -0.02};
    check_row(rows[4], 100e-12, late_eyes, late_margins);
}

TEST(phase_scan_symbol_order_does_not_matter) {
    auto times = instants();
    auto sent = levels();
    std::vector<double> reversed_times(times.rbegin(), times.rend());
    std::vector<int> reversed_levels(sent.rbegin(), sent.rend());
    auto forward = phase_scan(three_point_eye(), "eye", times, sent, 0.19, -100e-12, 100e-12, 50e-12);
    auto backward =
        phase_scan(three_point_eye(), "eye", reversed_times, reversed_levels, 0.19, -100e-12, 100e-12, 50e-12);
    CHECK(forward.size() == backward.size());
    for (std::size_t i = 0; i < forward.size(); ++i) {
        CHECK_NEAR(backward[i].eyes.worst, forward[i].eyes.worst, 1e-12);
        CHECK_NEAR(backward[i].margins.lower.below, forward[i].margins.lower.below, 1e-12);
        CHECK_NEAR(backward[i].margins.upper.above, forward[i].margins.upper.above, 1e-12);
    }
}

TEST(phase_scan_offsets_stop_at_to) {
    auto wave = three_point_eye();
    auto uneven = phase_scan(wave, "eye", instants(), levels(), 0.19, -100e-12, 90e-12, 50e-12);
    CHECK(uneven.size() == 4);
    CHECK_NEAR(uneven.back().offset, 50e-12, 1e-18);

    auto single = phase_scan(wave, "eye", instants(), levels(), 0.19, 100e-12, 100e-12, 50e-12);
    CHECK(single.size() == 1);
    CHECK_NEAR(single[0].eyes.worst, 0.05, 1e-12);

    // the last instant is 500 ps before the end of the run and the first 1 ns after its start
    CHECK(phase_scan(wave, "eye", instants(), levels(), 0.19, -1e-9, 500e-12, 750e-12).size() == 3);
}

TEST(phase_scan_writes_picoseconds_and_millivolts) {
    auto rows = phase_scan(three_point_eye(), "eye", instants(), levels(), 0.19, -100e-12, 100e-12, 50e-12);
    std::ostringstream out;
    write_phase_scan(out, rows);
    std::istringstream text(out.str());
    std::vector<std::string> lines;
    for (std::string line; std::getline(text, line);) lines.push_back(line);
    CHECK(lines.size() == 6);
    CHECK(lines[0] ==
          "offset_ps eye_upper_mv eye_middle_mv eye_lower_mv eye_min_mv margin_upper_above_mv margin_upper_below_mv "
          "margin_middle_above_mv margin_middle_below_mv margin_lower_above_mv margin_lower_below_mv");
    CHECK(lines[1] == "-100.000 120.000 110.000 130.000 110.000 50.000 70.000 80.000 30.000 90.000 40.000");
    CHECK(lines[5] == "100.000 130.000 70.000 50.000 50.000 30.000 100.000 50.000 20.000 70.000 -20.000");
}

TEST(phase_scan_writes_zero_offset_without_sign) {
    // -25 ps + 5 x 5 ps comes to -3e-27 s in doubles
    auto rows = phase_scan(three_point_eye(), "eye", instants(), levels(), 0.19, -25e-12, 0, 5e-12);
    CHECK(rows.size() == 6);
    std::ostringstream out;
    write_phase_scan(out, rows);
    std::string text = out.str();
    std::string last = text.substr(text.rfind('\n', text.size() - 2) + 1);
    CHECK(last.rfind("0.000 170.000 ", 0) == 0);
}

TEST(phase_scan_rejects_garbled_input) {
    auto wave = three_point_eye();
    auto times = instants();
    auto sent = levels();
    CHECK(phase_scan(wave, "eye", times, sent, 0.19, -100e-12, 100e-12, 50e-12).size() == 5);

    // symbols
    CHECK_THROWS(phase_scan(wave, "eye", {}, {}, 0.19, -100e-12, 100e-12, 50e-12));
    CHECK_THROWS(phase_scan(wave, "eye", std::vector<double>(times.begin(), times.end() - 1), sent, 0.19, -100e-12,
                            100e-12, 50e-12));
    CHECK_THROWS(phase_scan(wave, "eye", times, std::vector<int>(sent.begin(), sent.end() - 1), 0.19, -100e-12,
                            100e-12, 50e-12));
    for (int garbled : {0, 2, -2, 4}) {
        auto bad = sent;
        bad[3] = garbled;
        CHECK_THROWS(phase_scan(wave, "eye", times, bad, 0.19, -100e-12, 100e-12, 50e-12));
    }
    auto no_minus_three = sent;
    no_minus_three[3] = no_minus_three[4] = -1;
    CHECK_THROWS(phase_scan(wave, "eye", times, no_minus_three, 0.19, -100e-12, 100e-12, 50e-12));
    auto bad_time = times;
    bad_time[2] = NAN;
    CHECK_THROWS(phase_scan(wave, "eye", bad_time, sent, 0.19, -100e-12, 100e-12, 50e-12));

    // columns
    CHECK_THROWS(phase_scan(wave, "ep", times, sent, 0.19, -100e-12, 100e-12, 50e-12));
    auto no_time = wave;
    no_time.names[0] = "t";
    CHECK_THROWS(phase_scan(no_time, "eye", times, sent, 0.19, -100e-12, 100e-12, 50e-12));
    auto short_column = wave;
    short_column.columns[2].pop_back();
    CHECK_THROWS(phase_scan(short_column, "eye", times, sent, 0.19, -100e-12, 100e-12, 50e-12));
    auto not_finite = wave;
    not_finite.columns[2][5] = NAN;
    CHECK_THROWS(phase_scan(not_finite, "eye", times, sent, 0.19, -100e-12, 100e-12, 50e-12));
    not_finite.columns[2][5] = INFINITY;
    CHECK_THROWS(phase_scan(not_finite, "eye", times, sent, 0.19, -100e-12, 100e-12, 50e-12));

    // offsets outside the run, at either end and only at the last offset
    CHECK_THROWS(phase_scan(wave, "eye", times, sent, 0.19, -1.05e-9, 0, 50e-12));
    CHECK_THROWS(phase_scan(wave, "eye", times, sent, 0.19, 0, 550e-12, 50e-12));
    CHECK_THROWS(phase_scan(wave, "eye", times, sent, 0.19, -100e-12, 600e-12, 350e-12));

    // range, step and threshold
    CHECK_THROWS(phase_scan(wave, "eye", times, sent, 0.19, -100e-12, 100e-12, 0));
    CHECK_THROWS(phase_scan(wave, "eye", times, sent, 0.19, -100e-12, 100e-12, -50e-12));
    CHECK_THROWS(phase_scan(wave, "eye", times, sent, 0.19, 100e-12, -100e-12, 50e-12));
    CHECK_THROWS(phase_scan(wave, "eye", times, sent, 0.19, NAN, 100e-12, 50e-12));
    CHECK_THROWS(phase_scan(wave, "eye", times, sent, 0.19, -100e-12, INFINITY, 50e-12));
    CHECK_THROWS(phase_scan(wave, "eye", times, sent, 0.19, -100e-12, 100e-12, NAN));
    CHECK_THROWS(phase_scan(wave, "eye", times, sent, 0.19, -100, 100, 50e-12));
    CHECK_THROWS(phase_scan(wave, "eye", times, sent, 0.19, 0, 100e-12, 1e-18));
    CHECK_THROWS(phase_scan(wave, "eye", times, sent, NAN, -100e-12, 100e-12, 50e-12));
    CHECK_THROWS(phase_scan(wave, "eye", times, sent, 0, -100e-12, 100e-12, 50e-12));
    CHECK_THROWS(phase_scan(wave, "eye", times, sent, -0.19, -100e-12, 100e-12, 50e-12));

    // writer
    std::ostringstream out;
    CHECK_THROWS(write_phase_scan(out, {}));
    auto rows = phase_scan(wave, "eye", times, sent, 0.19, -100e-12, 100e-12, 50e-12);
    rows[2].margins.middle.below = NAN;
    CHECK_THROWS(write_phase_scan(out, rows));
}
