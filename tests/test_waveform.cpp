#include <string>

#include "check.hpp"
#include "waveform.hpp"

using namespace jaspra;

namespace {

std::string case_file(const std::string& name) { return "tests/cases/" + name; }

// Message of the exception thrown by body, so a test can tell why it failed
template <typename Body>
std::string error_of(Body body) {
    try {
        body();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

bool fails_with(const std::string& file, const std::string& reason) {
    return error_of([&] { read_wrdata(case_file(file)); }).find(reason) != std::string::npos;
}

}  // namespace

TEST(waveform_reads_wrdata_table) {
    auto wave = read_wrdata(case_file("wave_triangle.dat"));
    CHECK((wave.names == std::vector<std::string>{"time", "v(a)", "v(b)"}));
    CHECK(wave.column("time").size() == 5);
    CHECK(wave.column("v(a)")[3] == 0.4);
    CHECK(wave.column("v(b)")[0] == -0.2);
    CHECK(wave.column("time")[4] == 4e-9);
    CHECK_THROWS(wave.column("v(c)"));
}

TEST(waveform_value_at_interpolates) {
    auto wave = read_wrdata(case_file("wave_triangle.dat"));
    CHECK_NEAR(value_at(wave, "v(a)", 0.5e-9), 0.5, 1e-12);
    CHECK_NEAR(value_at(wave, "v(a)", 1.5e-9), 0.5, 1e-12);
    CHECK_NEAR(value_at(wave, "v(a)", 1.9e-9), 0.1, 1e-12);
    CHECK_NEAR(value_at(wave, "v(a)", 2e-9), 0.4, 1e-12);
    CHECK_NEAR(value_at(wave, "v(b)", 3e-9), 0.4, 1e-12);
    CHECK_NEAR(value_at(wave, "v(b)", 4e-9), 0.6, 1e-12);
    CHECK_NEAR(value_at(wave, "v(b)", 0), -0.2, 1e-12);
    CHECK_THROWS(value_at(wave, "v(a)", -1e-12));
    CHECK_THROWS(value_at(wave, "v(a)", 4.001e-9));
    CHECK_THROWS(value_at(wave, "v(z)", 1e-9));
}

TEST(waveform_rising_and_falling_crossings_differ) {
    auto wave = read_wrdata(case_file("wave_triangle.dat"));
    CHECK_NEAR(crossing_time(wave, "v(a)", 0.25, true, 0), 0.25e-9, 1e-18);
    CHECK_NEAR(crossing_time(wave, "v(a)", 0.25, false, 0), 1.75e-9, 1e-18);
    CHECK_NEAR(crossing_time(wave, "v(a)", 0.6, true, 0.2e-9), 0.6e-9, 1e-18);
    CHECK_NEAR(crossing_time(wave, "v(b)", 0.1, true, 0), 1.75e-9, 1e-18);
    CHECK_THROWS(crossing_time(wave, "v(b)", 0.1, false, 0));
}

TEST(waveform_crossing_counts_only_after_the_start_time) {
    auto wave = read_wrdata(case_file("wave_triangle.dat"));

    // At 0.5 ns v(a) is already above 0.25, so the next rising crossing is the step at 2 ns
    CHECK_NEAR(crossing_time(wave, "v(a)", 0.25, true, 0.5e-9), 2e-9, 1e-18);
    CHECK_NEAR(crossing_time(wave, "v(a)", 0.25, false, 0.5e-9), 1.75e-9, 1e-18);
    CHECK_NEAR(crossing_time(wave, "v(a)", 0.25, false, 1.74e-9), 1.75e-9, 1e-18);
    CHECK_THROWS(crossing_time(wave, "v(a)", 0.25, false, 1.76e-9));
    CHECK_THROWS(crossing_time(wave, "v(a)", 0.25, true, 2.5e-9));
    CHECK_THROWS(crossing_time(wave, "v(a)", 0.25, true, 5e-9));
}

TEST(waveform_time_weighted_mean) {
    auto wave = read_wrdata(case_file("wave_triangle.dat"));
    CHECK_NEAR(mean(wave, "v(a)", 0, 2e-9), 0.5, 1e-12);
    CHECK_NEAR(mean(wave, "v(a)", 0, 4e-9), 0.45, 1e-12);
    CHECK_NEAR(mean(wave, "v(a)", 0.5e-9, 1.5e-9), 0.75, 1e-12);
    CHECK_NEAR(mean(wave, "v(b)", 1e-9, 3e-9), 0.15, 1e-12);

    // The step at 2 ns belongs to the interval that it ends or starts
    CHECK_NEAR(mean(wave, "v(a)", 1.5e-9, 2e-9), 0.25, 1e-12);
    CHECK_NEAR(mean(wave, "v(a)", 2e-9, 3e-9), 0.4, 1e-12);
    CHECK_NEAR(mean(wave, "v(b)", 2.5e-9, 2.5e-9 + 1e-12), 0.3 + 0.1e-3, 1e-9);
    CHECK_THROWS(mean(wave, "v(a)", 2e-9, 1e-9));
    CHECK_THROWS(mean(wave, "v(a)", 1e-9, 1e-9));
    CHECK_THROWS(mean(wave, "v(a)", -1e-9, 1e-9));
    CHECK_THROWS(mean(wave, "v(a)", 1e-9, 5e-9));
}

TEST(waveform_rejects_garbled_files) {
    CHECK(fails_with("missing.dat", "cannot open"));
    CHECK(fails_with("wave_empty.dat", "empty file"));
    CHECK(fails_with("wave_header_only.dat", "fewer than two"));
    CHECK(fails_with("wave_garbled.dat", "1.0000000x+00"));
    CHECK(fails_with("wave_nan.dat", "'nan'"));
    CHECK(fails_with("wave_backwards.dat", "backwards"));
    CHECK(fails_with("wave_short_row.dat", "2 fields, header has 3"));
    CHECK(fails_with("wave_no_time.dat", "must start with 'time'"));
    CHECK(fails_with("wave_two_scales.dat", "appears twice"));
}

TEST(waveform_rejects_inconsistent_table) {
    Waveform wave{{"time", "v(a)"}, {{0, 1e-9, 2e-9}, {0, 1}}};
    CHECK_THROWS(value_at(wave, "v(a)", 0.5e-9));
    Waveform no_time{{"v(a)"}, {{0, 1}}};
    CHECK_THROWS(value_at(no_time, "v(a)", 0.5));
}
