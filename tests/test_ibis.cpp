#include <cmath>
#include <complex>
#include <string>

#include "../ibis/pad_model.hpp"
#include "check.hpp"
#include "spice.hpp"

using namespace jaspra;
using namespace jaspra::ibis;

namespace {

ibis::PadNumbers case_numbers(const std::string& name) {
    std::string path = "tests/cases/" + name;
    return parse_pad_numbers(read_text(path), path);
}

// The same figure written another way: gamma of one side against 50 ohm
double side_return_loss_db(double ohms, double farads, double hertz) {
    std::complex<double> y = 50.0 * std::complex<double>(1 / ohms, 2 * M_PI * hertz * farads);
    return -20 * std::log10(std::abs((1.0 - y) / (1.0 + y)));
}

ibis::PadNumbers termination_only(double bias_v) {
    ibis::PadNumbers pad;
    pad.voltage_range = {1.8, 1.71, 1.89};
    for (double volts : {-1.8, 0.0, bias_v, 1.8, 3.6}) {
        double amps = (volts - bias_v) / 50;
        pad.gnd_clamp.push_back({volts, {amps, amps, amps}});
        pad.power_clamp.push_back({volts, {0, 0, 0}});
    }
    return pad;
}

}  // namespace

// Return loss of one pad model

TEST(ibis_matched_side_reflects_nothing) {
    double loss = return_loss_db(1 / 50.0, 0, 1e9);
    CHECK(std::isinf(loss) || loss > 200);
}

TEST(ibis_return_loss_of_50_ohm_and_200_ff) {
    // wC x 50 = 0.0628319 at 1 GHz, |gamma| = 0.0628319 / |2 + j0.0628319| = 0.0314004
    CHECK_NEAR(return_loss_db(1 / 50.0, 200e-15, 1e9), 30.061, 0.001);
}

TEST(ibis_return_loss_of_resistive_sides) {
    // 120 ohm against 100: gamma = 1/11; 80 ohm: gamma = -1/9
    CHECK_NEAR(return_loss_db(1 / 60.0, 0, 1e9), 20.828, 0.001);
    CHECK_NEAR(return_loss_db(1 / 40.0, 0, 1e9), 19.085, 0.001);
}

TEST(ibis_return_loss_refuses_a_negative_capacitance) {
    CHECK_THROWS(return_loss_db(1 / 50.0, -200e-15, 1e9));
    CHECK_THROWS(return_loss_db(0, 200e-15, 1e9));
    CHECK_THROWS(return_loss_db(-1 / 50.0, 200e-15, 1e9));
    CHECK_THROWS(return_loss_db(1 / 50.0, 200e-15, 0));
    CHECK_THROWS(return_loss_db(NAN, 200e-15, 1e9));
}

TEST(ibis_worst_return_loss_is_at_the_top_of_the_band) {
    double worst = worst_return_loss_db(1 / 50.0, 200e-15);
    CHECK_NEAR(worst, 30.061, 0.001);
    CHECK(return_loss_db(1 / 50.0, 200e-15, 10e6) > worst + 30);
    CHECK_NEAR(worst_return_loss_db(1 / 60.0, 0), 20.828, 0.001);
    // a doubled capacitance costs 6 dB here
    CHECK_NEAR(worst_return_loss_db(1 / 50.0, 400e-15), 24.054, 0.001);
}

// Tables and the pad's bias

TEST(ibis_table_interpolates_and_refuses_outside) {
    auto pad = case_numbers("ibis_numbers_good.txt");
    CHECK_NEAR(table_current(pad.gnd_clamp, typ, 0.45), -0.017, 1e-12);
    CHECK_NEAR(table_current(pad.gnd_clamp, ibis::max, 3.15), 0.04375, 1e-12);
    CHECK_THROWS(table_current(pad.gnd_clamp, typ, 3.61));
    CHECK_THROWS(table_current(pad.gnd_clamp, typ, -1.81));
}

TEST(ibis_bias_takes_each_column_with_its_own_vcc) {
    // [GND Clamp]: 50 ohm to 1.3 V (typ), 60 to 1.2 (min), 40 to 1.4 (max).
    // [POWER Clamp]: 200 ohm to Vcc, table voltage Vcc - V, so I = -Vt / 200.
    auto pad = case_numbers("ibis_numbers_good.txt");
    auto typical = pad_bias(pad, typ);
    CHECK_NEAR(typical.volts, (1.3 / 50 + 1.8 / 200) / (1 / 50.0 + 1 / 200.0), 1e-9);  // 1.4
    CHECK_NEAR(typical.conductance_s, 0.025, 1e-12);
    auto slow = pad_bias(pad, ibis::min);
    CHECK_NEAR(slow.volts, (1.2 / 60 + 1.71 / 200) / (1 / 60.0 + 1 / 200.0), 1e-9);  // 1.31769
    CHECK_NEAR(slow.conductance_s, 1 / 60.0 + 1 / 200.0, 1e-12);
    auto fast = pad_bias(pad, ibis::max);
    CHECK_NEAR(fast.volts, (1.4 / 40 + 1.89 / 200) / (1 / 40.0 + 1 / 200.0), 1e-9);  // 1.48167
    CHECK_NEAR(fast.conductance_s, 0.03, 1e-12);
}

TEST(ibis_bias_on_a_breakpoint) {
    auto pad = termination_only(1.2);
    auto bias = pad_bias(pad, typ);
    CHECK_NEAR(bias.volts, 1.2, 1e-12);
    CHECK_NEAR(bias.conductance_s, 0.02, 1e-12);
}

TEST(ibis_bias_needs_one_rising_crossing) {
    auto none = termination_only(1.2);
    for (auto& row : none.gnd_clamp) row.amps = {0.01, 0.01, 0.01};
    CHECK_THROWS(pad_bias(none, typ));

    auto falling = termination_only(1.2);
    for (auto& row : falling.gnd_clamp)
        for (double& amps : row.amps) amps = -amps;
    CHECK_THROWS(pad_bias(falling, typ));

    auto twice = termination_only(1.2);
    twice.gnd_clamp.back().amps = {-0.01, -0.01, -0.01};
    CHECK_THROWS(pad_bias(twice, typ));
}

// Numbers from the parser script

TEST(ibis_numbers_read_back) {
    auto pad = case_numbers("ibis_numbers_good.txt");
    CHECK_NEAR(pad.voltage_range[ibis::min], 1.71, 0);
    CHECK_NEAR(pad.c_comp[ibis::max], 300e-15, 0);
    CHECK_NEAR(pad.parser_zin_ohm, 40, 0);
    CHECK(pad.gnd_clamp.size() == 7 && pad.power_clamp.size() == 7);
    CHECK_NEAR(pad.power_clamp[1].amps[typ], 0.0045, 0);
}

TEST(ibis_numbers_missing_or_garbled_fail) {
    CHECK_THROWS(case_numbers("ibis_numbers_absent.txt"));
    CHECK_THROWS(case_numbers("ibis_numbers_empty.txt"));
    CHECK_THROWS(case_numbers("ibis_numbers_garbled.txt"));
    CHECK_THROWS(case_numbers("ibis_numbers_short_row.txt"));
    CHECK_THROWS(case_numbers("ibis_numbers_no_c_comp.txt"));
    CHECK_THROWS(case_numbers("ibis_numbers_truncated.txt"));
    CHECK_THROWS(case_numbers("ibis_numbers_row_count.txt"));
    CHECK_THROWS(case_numbers("ibis_numbers_twice.txt"));
}

// Comparison with bench rl

TEST(ibis_comparison_passes_the_matching_bench) {
    auto pad = case_numbers("ibis_numbers_good.txt");
    double bench = side_return_loss_db(40, 200e-15, 1e9);
    auto row = compare_corner(pad, "typical", typ, bench, return_loss_tolerance_db);
    CHECK(row.pass);
    CHECK_NEAR(row.difference_db, 0, 1e-9);
    CHECK_NEAR(row.capacitance_f, 200e-15, 0);
}

TEST(ibis_comparison_catches_a_doubled_capacitance) {
    // 50 ohm sides with 200 fF, bench at the hand figure of 30.061 dB
    auto pad = termination_only(1.2);
    pad.c_comp = {200e-15, 150e-15, 300e-15};
    CHECK(compare_corner(pad, "typical", typ, 30.061, return_loss_tolerance_db).pass);
    pad.c_comp = {400e-15, 300e-15, 600e-15};
    auto row = compare_corner(pad, "typical", typ, 30.061, return_loss_tolerance_db);
    CHECK(!row.pass);
    CHECK_NEAR(row.difference_db, 24.054 - 30.061, 0.002);
}

TEST(ibis_comparison_catches_a_swapped_sign) {
    auto pad = case_numbers("ibis_numbers_good.txt");
    double bench = side_return_loss_db(40, 200e-15, 1e9);
    pad.c_comp = {-200e-15, -300e-15, -150e-15};
    CHECK_THROWS(compare_corner(pad, "typical", typ, bench, return_loss_tolerance_db));
}

TEST(ibis_comparison_pairs_c_comp_with_the_corners) {
    // slow takes the largest C_comp and fast the smallest, in both orders of the bench figures
    auto pad = case_numbers("ibis_numbers_good.txt");
    double slow_ohms = 1 / (1 / 60.0 + 1 / 200.0), fast_ohms = 1 / 0.03;
    CHECK(compare_corner(pad, "slow", ibis::min, side_return_loss_db(slow_ohms, 300e-15, 1e9), 0.05).pass);
    CHECK(!compare_corner(pad, "slow", ibis::min, side_return_loss_db(slow_ohms, 150e-15, 1e9), 0.05).pass);
    CHECK(compare_corner(pad, "fast", ibis::max, side_return_loss_db(fast_ohms, 150e-15, 1e9), 0.05).pass);
    CHECK(!compare_corner(pad, "fast", ibis::max, side_return_loss_db(fast_ohms, 300e-15, 1e9), 0.05).pass);
}

TEST(ibis_comparison_refuses_a_bench_without_a_figure) {
    auto pad = case_numbers("ibis_numbers_good.txt");
    CHECK_THROWS(compare_corner(pad, "typical", typ, 0, return_loss_tolerance_db));
    CHECK_THROWS(compare_corner(pad, "typical", typ, NAN, return_loss_tolerance_db));
    pad.c_comp = {200e-15, 250e-15, 300e-15};
    CHECK_THROWS(compare_corner(pad, "typical", typ, 20, return_loss_tolerance_db));
}
