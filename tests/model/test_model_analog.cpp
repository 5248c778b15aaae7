// Known answers for the eye-node and slicer model
#include <algorithm>
#include <cmath>
#include <map>
#include <sstream>
#include <string>

#include "alignment.hpp"
#include "analog.hpp"
#include "bench.hpp"
#include "blocks.hpp"
#include "check.hpp"
#include "decks.hpp"
#include "measures.hpp"
#include "spice.hpp"

using namespace jaspra;
using namespace jaspra::model;

namespace {

// Pulse of height volts for exactly one UI after a flight delay, on the
// 1/64 UI grid
Pulse rectangle(double volts, double flight) {
    Pulse pulse;
    pulse.step = ui / 64;
    int begin = static_cast<int>(std::lround(flight / pulse.step));
    for (int i = 0; i <= begin + 64 + 64; ++i) pulse.volts.push_back(i >= begin && i < begin + 64 ? volts : 0.0);
    return pulse;
}

// Interpolator that lands code c exactly c steps after ck0, slicers without
// offset, a 10 mV DAC step and a 2 mV trim step
Parameters ideal(double flight = 100e-12) {
    Parameters p;
    p.victim = rectangle(0.3, flight);
    for (int c = 0; c < pi_codes; ++c) p.pi_delay[c] = c * pi_step;
    for (int c = 0; c < dac_codes; ++c) p.dac_volts[c] = c * 0.01;
    p.trim_up = p.trim_down = 2e-3;
    p.ck0_first_edge = 0;
    return p;
}

Conditions quiet() {
    Conditions c;
    c.noise = false;
    c.aggressors_on = false;
    return c;
}

std::map<std::string, double> figures_of(const std::string& path) { return parse_figures(read_text(path), path); }

}  // namespace

TEST(model_pulse_interpolates_and_ends) {
    Pulse pulse;
    pulse.start = 1e-9;
    pulse.step = 10e-12;
    pulse.volts = {0.0, 1.0, 3.0};
    CHECK_NEAR(pulse.at(1e-9 + 5e-12), 0.5, 1e-12);
    CHECK_NEAR(pulse.at(1e-9 + 15e-12), 2.0, 1e-12);
    CHECK_NEAR(pulse.at(0.99e-9), 0.0, 1e-12);
    CHECK_NEAR(pulse.at(1e-9 + 21e-12), 0.0, 1e-12);
}

TEST(model_eye_of_a_rectangular_pulse) {
    // each level sits at level/3 x 0.3 V, so every eye is 200 mV
    std::vector<int> victim = victim_levels(127);
    Parameters p = ideal();
    Eyes eyes = model_eyes(p, 16, 0, victim, {}, {}, 4, 120);
    CHECK_NEAR(eyes.upper, 0.2, 1e-9);
    CHECK_NEAR(eyes.middle, 0.2, 1e-9);
    CHECK_NEAR(eyes.lower, 0.2, 1e-9);

    // a 20% post-cursor takes 2 x 60 mV from each eye
    for (int i = 0; i < 64; ++i) p.victim.volts[static_cast<std::size_t>(std::lround(600e-12 / p.victim.step)) + i] = 0.06;
    Eyes isi = model_eyes(p, 16, 0, victim, {}, {}, 4, 120);
    CHECK_NEAR(isi.upper, 0.08, 1e-9);
    CHECK_NEAR(isi.lower, 0.08, 1e-9);
    CHECK_THROWS(model_eyes(p, 16, 0, victim, {}, {}, 100, 100));
}

TEST(model_lane_sums_cursors) {
    // a +3 then a -1: at the second symbol's sample the first one's tail adds
    Parameters p = ideal();
    p.victim.volts.assign(p.victim.volts.size(), 0.0);
    int main = static_cast<int>(std::lround((100e-12 + ui / 2) / p.victim.step));
    p.victim.volts[main] = 0.3;
    p.victim.volts[main + 64] = -0.06;
    Lane lane(p, quiet(), {{3, -1}, false}, {}, {});
    double t0 = main * p.victim.step;
    CHECK_NEAR(lane.eye(t0), 0.3, 1e-9);
    CHECK_NEAR(lane.eye(t0 + ui), -0.1 - 0.06, 1e-9);
    CHECK(lane.symbol_at(t0 + ui) == 1);
    CHECK(lane.level_at(t0 + ui) == -1);
}

TEST(model_frequency_offset_slides_the_input) {
    // +500 ppm: after 1000 UI the input is half a UI later. The pulse is a
    // triangle over one UI, so its peak lies half a UI after launch.
    Parameters p = ideal(0);
    for (int i = 0; i < 64; ++i) p.victim.volts[i] = 0.3 * (32 - std::abs(i - 32)) / 32;
    Conditions c = quiet();
    c.ppm = 500;
    Lane lane(p, c, {victim_levels(127), true}, {}, {});
    double t = 1000 * ui + ui / 4;
    CHECK(lane.symbol_at(t) == 999);
    Lane still(p, quiet(), {victim_levels(127), true}, {}, {});
    CHECK(still.symbol_at(t) == 1000);
}

TEST(model_slices_and_the_wrap) {
    Parameters p = ideal();
    Lane lane(p, quiet(), {victim_levels(127), true}, {}, {});
    lane.set_codes({10, 26, 42, 58});
    CHECK_NEAR(lane.sample_time(3, 1) - lane.sample_time(3, 0), ui / 2, 1e-15);
    CHECK_NEAR(lane.sample_time(3, 2) - lane.sample_time(3, 0), ui, 1e-15);
    // 63 to 0 is one step later, not 63 earlier
    lane.set_codes({63, 15, 31, 47});
    double before = lane.slice_delay(0);
    lane.set_codes({0, 16, 32, 48});
    CHECK_NEAR(lane.slice_delay(0) - before, pi_step, 1e-15);
    CHECK_THROWS(lane.set_codes({64, 0, 0, 0}));
}

TEST(model_slice_clock_loads) {
    // each slice samples later or earlier by its own buffer's load shift
    Parameters p = ideal();
    p.clock_load = {-1e-12, -7e-12, -2e-12, -5e-12};
    Lane lane(p, quiet(), {victim_levels(127), true}, {}, {});
    Lane unloaded(ideal(), quiet(), {victim_levels(127), true}, {}, {});
    lane.set_codes({10, 26, 42, 58});
    unloaded.set_codes({10, 26, 42, 58});
    for (int slice = 0; slice < 4; ++slice)
        CHECK_NEAR(lane.sample_time(5, slice) - unloaded.sample_time(5, slice), p.clock_load[slice], 1e-18);
}

TEST(model_slicer_thresholds_and_trim) {
    Parameters p = ideal();
    p.offset = {5e-3, -5e-3, 0, 0, 0, 0, 0, 0};
    Lane lane(p, quiet(), {}, {}, {});
    Controls c;
    c.dac_code = 10;
    CHECK_NEAR(lane.switching_point(u0, c), 0.105, 1e-12);
    CHECK_NEAR(lane.switching_point(l0, c), -0.1, 1e-12);
    CHECK_NEAR(lane.switching_point(m0, c), -5e-3, 1e-12);
    // a positive trim raises the switching point, a negative one lowers it
    c.trim[u0] = 3;
    c.trim[m0] = -3;
    CHECK_NEAR(lane.switching_point(u0, c), 0.111, 1e-12);
    CHECK_NEAR(lane.switching_point(m0, c), -0.011, 1e-12);
}

TEST(model_window_bits) {
    // a +1 at every symbol: lower and middle set, upper clear; edges read +1 too
    Parameters p = ideal(0);
    Lane lane(p, quiet(), {{1}, true}, {}, {});
    Controls c;
    c.dac_code = 15;
    c.slice_code = {16, 32, 48, 0};
    Window w = lane.window(40, c, c, 1);
    uint32_t expected = 0;
    for (int s = 0; s < 8; ++s) expected |= 0x3u << (3 * s);
    CHECK(w.dout == expected);
    CHECK(w.eout == 0xff);

    // with cal_en the slicers see their offsets alone
    p.offset = {-1e-3, -1e-3, -1e-3, 1e-3, 1e-3, 1e-3, -1e-3, 1e-3};
    Lane calibrating(p, quiet(), {{1}, true}, {}, {});
    c.cal_en = true;
    c.dac_code = 0;
    Window cal = calibrating.window(40, c, c, 1);
    expected = 0;
    for (int s = 0; s < 8; s += 2) expected |= 0x7u << (3 * s);
    CHECK(cal.dout == expected);
    CHECK(cal.eout == 0x55);
}

TEST(model_alignment_search_finds_the_worst_delay) {
    // a narrow aggressor pulse whose peak lands on the victim's sample only
    // at one delay; the search must find it whichever aggressor carries it
    Parameters p = ideal(0);
    Pulse spike;
    spike.step = ui / 64;
    spike.volts.assign(3 * 64, 0.0);
    for (int i = -2; i <= 2; ++i) spike.volts[64 + 40 + i] = 0.05 * (3 - std::abs(i)) / 3;
    std::vector<int> victim = victim_levels(180);
    std::vector<int> far = far_aggressor_levels(7), near = near_aggressor_levels(11);

    // code 8 samples a quarter UI into every symbol
    p.far = spike;
    AlignmentSearch from_far = search_alignment(p, 8, victim, far, near);
    p.far = Pulse{};
    p.near = spike;
    AlignmentSearch from_near = search_alignment(p, 8, victim, far, near);
    for (const AlignmentSearch& search : {from_far, from_near}) {
        // the spike peaks 104/64 UI after its launch and the sample lies 16/64
        // UI into the victim's symbol: delay = (16 - 104) mod 64 = 40 steps
        CHECK_NEAR(search.delay, 40 * ui / 64, 1e-15);
        CHECK(search.worst_eye < 0.2 - 0.02);
    }

    // a second spike, larger and at another delay, takes over
    p.far = spike;
    for (auto& v : p.far.volts) v *= 2;
    std::rotate(p.far.volts.begin(), p.far.volts.begin() + 10, p.far.volts.end());
    AlignmentSearch both = search_alignment(p, 8, victim, far, near);
    CHECK_NEAR(both.delay, 50 * ui / 64, 1e-15);
}

TEST(model_block_figures) {
    Parameters p;
    read_slicer(figures_of("tests/cases/model_slicer.log"), p);
    CHECK_NEAR(p.trim_up, (72.9e-3 - 0.1e-3) / 31, 1e-9);
    CHECK_NEAR(p.trim_down, (0.1e-3 + 72.7e-3) / 31, 1e-9);
    CHECK_NEAR(p.threshold_gain, (158.0e-3 - 0.1e-3) / 0.15, 1e-9);
    CHECK_NEAR(p.offset[5], 0.1e-3, 1e-12);
    read_dac(figures_of("tests/cases/model_dac.log"), p);
    CHECK_NEAR(p.dac_volts[31], 0.4346, 1e-9);
    read_pi(figures_of("tests/cases/model_pi.log"), p);
    CHECK_NEAR(p.pi_delay[1] - p.pi_delay[0], 15.6e-12, 1e-15);
    read_clock_load(figures_of("tests/cases/model_clock_load.log"), p);
    CHECK_NEAR(p.clock_load[0], -1.508e-12, 1e-18);
    CHECK_NEAR(p.clock_load[1], -6.88e-12, 1e-18);
    CHECK_NEAR(p.clock_load[2], -1.508e-12, 1e-18);
    CHECK_NEAR(p.clock_load[3], -6.88e-12, 1e-18);

    // a missing figure, a DAC that falls, an interpolator that turns back or
    // covers two periods, a trim with the wrong sign
    CHECK_THROWS(read_slicer(figures_of("tests/cases/model_slicer_missing.log"), p));
    CHECK_THROWS(read_slicer(figures_of("tests/cases/model_slicer_swapped.log"), p));
    CHECK_THROWS(read_dac(figures_of("tests/cases/model_dac_falling.log"), p));
    CHECK_THROWS(read_pi(figures_of("tests/cases/model_pi_backwards.log"), p));
    CHECK_THROWS(read_pi(figures_of("tests/cases/model_pi_double.log"), p));
    CHECK_THROWS(read_clock_load(figures_of("tests/cases/model_clock_load_missing.log"), p));
    CHECK_THROWS(read_clock_load(figures_of("tests/cases/model_clock_load_wild.log"), p));
    CHECK_THROWS(read_clock_load(figures_of("tests/cases/model_clock_load_spread.log"), p));
    CHECK_THROWS(figures_of("tests/cases/model_garbled.log"));
    CHECK_THROWS(figures_of("tests/cases/model_no_such_file.log"));
}

TEST(model_slice_clocks_of_the_pulse_transient) {
    // ck0b at 26.9609 ns, 70 ps ramps: each delay is the crossing less 35 ps, within 1 ns
    auto delays = slice_clock_delays(26.9609e-9);
    CHECK_NEAR(delays[0], 925.9e-12, 1e-16);
    CHECK_NEAR(delays[1], 175.9e-12, 1e-16);
    CHECK_NEAR(delays[2], 425.9e-12, 1e-16);
    CHECK_NEAR(delays[3], 675.9e-12, 1e-16);

    // a crossing 20 ps into the period starts its ramp in the period before
    CHECK_NEAR(slice_clock_delays(20e-12)[0], 985e-12, 1e-16);
    CHECK_THROWS(slice_clock_delays(-1e-9));
    CHECK_THROWS(slice_clock_delays(std::nan("")));
}

TEST(model_clocked_front_end_wiring) {
    std::string text = clocked_front_end(26.9609e-9, 0.2);
    std::istringstream lines(text);
    int slicers = 0;
    std::map<std::string, std::string> wiring;
    for (std::string line; std::getline(lines, line);) {
        if (line.find(" slicer") == std::string::npos || line.rfind("xs", 0) != 0) continue;
        ++slicers;
        std::istringstream words(line);
        std::string name, ep, en, refp, refn, clock;
        words >> name >> ep >> en >> refp >> refn >> clock;
        wiring[name] = refp + " " + refn + " " + clock;
    }
    CHECK(slicers == 8);
    CHECK(wiring["xs_u0"] == "thr_p thr_n slice_ck0b");
    CHECK(wiring["xs_m0"] == "idle_p idle_n slice_ck0b");
    CHECK(wiring["xs_l0"] == "thr_n thr_p slice_ck0b");
    CHECK(wiring["xs_u180"] == "thr_p thr_n slice_ck180b");
    CHECK(wiring["xs_l180"] == "thr_n thr_p slice_ck180b");
    CHECK(wiring["xs_e90"] == "idle_p idle_n slice_ck90b");
    CHECK(wiring["xs_e270"] == "idle_p idle_n slice_ck270b");

    // the rest of the front end stays, and each reference source carries half its split
    CHECK(text.find("xafe inp inn ep en") != std::string::npos);
    CHECK(text.find("vthr_upper thr_p cmref dc 0.1\n") != std::string::npos);
    CHECK(text.find("vidle_lower cmref idle_n dc 0.015\n") != std::string::npos);
    CHECK(text.find("vslice_ck90b slice_ck90b 0 pulse(0 {vdd} 1.759e-10 7e-11 7e-11 4.54e-10 1e-09)") !=
          std::string::npos);

    CHECK_THROWS(clocked_front_end(26e-9, 0));
    CHECK_THROWS(clocked_front_end(26e-9, 0.2, 0.3));
}

TEST(model_balance_time_of_a_pulse) {
    // rises for one UI from 500 ps and falls for two: p(t - UI/2) = p(t + UI/2) at UI/6 after the peak
    Pulse pulse;
    pulse.step = ui / 64;
    for (int i = 0; i <= 64 * 6; ++i) {
        double t = i * pulse.step - 500e-12;
        double volts = t < 0 ? 0 : t < ui ? t / ui : std::max(0.0, 1 - (t - ui) / (2 * ui));
        pulse.volts.push_back(volts);
    }
    CHECK_NEAR(balance_time(pulse), 1000e-12 + ui / 6, 1e-14);

    // a symmetric triangle balances at its peak
    for (std::size_t i = 0; i < pulse.volts.size(); ++i) {
        double t = i * pulse.step;
        pulse.volts[i] = std::max(0.0, 1 - std::fabs(t - 1e-9) / ui);
    }
    CHECK_NEAR(balance_time(pulse), 1e-9, 1e-14);

    // no pulse, no balance point
    std::fill(pulse.volts.begin(), pulse.volts.end(), 0.0);
    CHECK_THROWS(balance_time(pulse));
    CHECK_THROWS(balance_time(Pulse{}));
}
