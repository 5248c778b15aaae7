// Known answers for the outer threshold read in place from a rising eye
#include <cmath>
#include <string>
#include <vector>

#include "blocks.hpp"
#include "check.hpp"

using namespace jaspra;
using namespace jaspra::model;

namespace {

constexpr double supply = 1.8;
constexpr double period = 1e-9;

// Clock rising through half supply at k ns + 0.5 ns, eye rising 10 mV/ns
// from 100 mV, the DAC difference at dac volts, and the decision going
// high 100 ps after each edge listed as high
Waveform ramp(const std::vector<bool>& high, double dac = 0.2, double slope = 10e-3 / 1e-9) {
    Waveform wave;
    wave.names = {"time", "ck", "q", "eye", "dac"};
    wave.columns.assign(5, {});
    double step = 10e-12;
    int points = static_cast<int>(high.size() * period / step) + 1;
    for (int i = 0; i < points; ++i) {
        double t = i * step;
        double phase = std::fmod(t, period);
        double clock = phase < 0.45e-9 ? 0 : phase < 0.55e-9 ? supply * (phase - 0.45e-9) / 0.1e-9 : supply;
        if (phase >= 0.95e-9) clock = 0;
        // the decision of edge k holds from 100 ps after it until 100 ps after the next
        double since = t - 0.6e-9;
        int edge = since < 0 ? -1 : static_cast<int>(std::floor(since / period));
        bool level = edge >= 0 && edge < static_cast<int>(high.size()) && high[edge];
        wave.columns[0].push_back(t);
        wave.columns[1].push_back(clock);
        wave.columns[2].push_back(level ? supply : 0);
        wave.columns[3].push_back(0.1 + slope * t);
        wave.columns[4].push_back(dac);
    }
    return wave;
}

std::vector<bool> switching_at(std::size_t count, std::size_t first_high) {
    std::vector<bool> high(count, false);
    for (std::size_t k = first_high; k < count; ++k) high[k] = true;
    return high;
}

}  // namespace

TEST(threshold_in_place_midway_between_last_low_and_first_high) {
    // edges at 0.5, 1.5, ... ns; the last low at 9.5 ns (195 mV), the first high at 10.5 ns (205 mV)
    InPlaceThreshold found = flip_threshold(ramp(switching_at(16, 10)), "ck", "q", supply, 0);
    CHECK_NEAR(found.eye, 0.200, 0.5e-3);
    CHECK_NEAR(found.dac, 0.2, 1e-9);

    // a switch three edges later reads 30 mV higher, and the DAC difference is passed through
    InPlaceThreshold later = flip_threshold(ramp(switching_at(16, 13), 0.1), "ck", "q", supply, 0);
    CHECK_NEAR(later.eye, 0.230, 0.5e-3);
    CHECK_NEAR(later.dac, 0.1, 1e-9);
}

TEST(threshold_in_place_takes_the_last_switch_after_chatter) {
    std::vector<bool> high = switching_at(16, 11);
    high[8] = true;  // one early high, then low again
    InPlaceThreshold found = flip_threshold(ramp(high), "ck", "q", supply, 0);
    CHECK_NEAR(found.eye, 0.210, 0.5e-3);
}

TEST(threshold_in_place_ignores_edges_before_after) {
    std::vector<bool> high = switching_at(16, 10);
    high[0] = true;  // a start-up decision before the release
    CHECK_THROWS(flip_threshold(ramp(high), "ck", "q", supply, 0));
    InPlaceThreshold found = flip_threshold(ramp(high), "ck", "q", supply, 1e-9);
    CHECK_NEAR(found.eye, 0.200, 0.5e-3);
}

TEST(threshold_in_place_refuses_bad_traces) {
    // falls instead of rising, never switches, switches too late to show three highs
    std::vector<bool> falling = switching_at(16, 10);
    falling.flip();
    CHECK_THROWS(flip_threshold(ramp(falling), "ck", "q", supply, 0));
    CHECK_THROWS(flip_threshold(ramp(std::vector<bool>(16, false)), "ck", "q", supply, 0));
    CHECK_THROWS(flip_threshold(ramp(switching_at(16, 14)), "ck", "q", supply, 0));

    // an eye that falls through the switch, a DAC difference of the wrong sign
    CHECK_THROWS(flip_threshold(ramp(switching_at(16, 10), 0.2, -10e-3 / 1e-9), "ck", "q", supply, 0));
    CHECK_THROWS(flip_threshold(ramp(switching_at(16, 10), -0.2), "ck", "q", supply, 0));

    // a missing column, a bad supply
    CHECK_THROWS(flip_threshold(ramp(switching_at(16, 10)), "ck", "q_u0", supply, 0));
    CHECK_THROWS(flip_threshold(ramp(switching_at(16, 10)), "ck180", "q", supply, 0));
    CHECK_THROWS(flip_threshold(ramp(switching_at(16, 10)), "ck", "q", 0, 0));
}

TEST(threshold_in_place_clock_high_from_the_interpolator_bench) {
    CHECK_NEAR(read_clock_high({{"pi_high_mean_pct", 45.1645}}), 451.645e-12, 1e-15);
    CHECK_NEAR(read_clock_high({{"pi_high_mean_pct", 52.4}}), 524e-12, 1e-15);
    CHECK_THROWS(read_clock_high({{"pi_duty_pct", 7.1}}));
    CHECK_THROWS(read_clock_high({{"pi_high_mean_pct", 0.45}}));
    CHECK_THROWS(read_clock_high({{"pi_high_mean_pct", 85}}));
    CHECK_THROWS(read_clock_high({{"pi_high_mean_pct", NAN}}));
}

TEST(threshold_in_place_deck_wires_the_dac_and_clocks) {
    std::string deck = dac_front_end(0.25e-9, 451.645e-12, 14, 5e-9);
    // code 14 is 01110 from bit 0, the slicers on the DAC as rx_top wires them
    CHECK(deck.find("xdac 0 vpwr vpwr vpwr 0 nbias cmref vtp vtn vmid vpwr 0 dac") != std::string::npos);
    CHECK(deck.find("xs_u0 ep en vtp vtn slice_ck0b") != std::string::npos);
    CHECK(deck.find("xs_l180 ep en vtn vtp slice_ck180b") != std::string::npos);
    CHECK(deck.find("xs_m0 ep en vmid vmid slice_ck0b") != std::string::npos);
    CHECK(deck.find("xs_e270 ep en vmid vmid slice_ck270b") != std::string::npos);
    CHECK(deck.find("ssettle_vtp vtp settle_vtp") != std::string::npos);
    // 451.6 ps high: the flat top is that less one 70 ps ramp
    CHECK(deck.find("7e-11 7e-11 3.81645e-10 1e-09)") != std::string::npos);
    CHECK_THROWS(dac_front_end(0.25e-9, 451.645e-12, 32, 5e-9));
    CHECK_THROWS(dac_front_end(0.25e-9, 100e-12, 14, 5e-9));
    CHECK_THROWS(dac_front_end(0.25e-9, 900e-12, 14, 5e-9));
}
