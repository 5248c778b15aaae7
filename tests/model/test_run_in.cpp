// Known answers for the lane's run-in: the model's eye, the search and the deck's transmitters
#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include "alignment.hpp"
#include "analog.hpp"
#include "bench.hpp"
#include "check.hpp"
#include "decks.hpp"
#include "pwl.hpp"

using namespace jaspra;
using namespace jaspra::model;

namespace {

constexpr double grid = ui / 64;

// Victim pulse of 0.3 V for one UI, then a tail that decays over the 34 UI
// the model keeps, so a symbol's sample still holds 1.5 mV from 30 UI back
Pulse long_tailed_victim() {
    Pulse pulse;
    pulse.step = grid;
    for (int i = 0; i < 34 * 64; ++i) pulse.volts.push_back(i < 64 ? 0.3 : 0.06 * std::exp(-(i - 64) / 520.0));
    return pulse;
}

// Aggressor pulse over the 14 UI the model keeps
Pulse aggressor(double volts, double period) {
    Pulse pulse;
    pulse.step = grid;
    for (int i = 0; i < 14 * 64; ++i) pulse.volts.push_back(volts * std::exp(-i / 300.0) * std::sin(i / period));
    return pulse;
}

Parameters long_lane() {
    Parameters p;
    p.victim = long_tailed_victim();
    p.far = aggressor(0.02, 40);
    p.near = aggressor(0.015, 25);
    for (int c = 0; c < pi_codes; ++c) p.pi_delay[c] = c * pi_step;
    p.ck0_first_edge = 0;
    return p;
}

Eyes eyes_on(const Parameters& p, int code, double delay, const Pattern& victim, const Pattern& far,
             const Pattern& near, long long count) {
    return model_eyes(p, code, delay, victim, far, near, 0, count).eyes;
}

double distance(const Eyes& a, const Eyes& b) {
    return std::fabs(a.upper - b.upper) + std::fabs(a.middle - b.middle) + std::fabs(a.lower - b.lower);
}

// Level that a transmitter's p source holds in the middle of the symbol
// launched at start
double pwl_value(const std::string& text, const std::string& source, double t) {
    auto at = text.find("V" + source + " ");
    if (at == std::string::npos) throw std::runtime_error("no source " + source);
    auto open = text.find("PWL(", at), close = text.find(')', open);
    std::string points = text.substr(open + 4, close - open - 4);
    for (char& c : points)
        if (c == '+' || c == '\n') c = ' ';
    std::istringstream stream(points);
    std::vector<double> values;
    for (double value; stream >> value;) values.push_back(value);
    for (std::size_t i = 2; i + 1 < values.size(); i += 2)
        if (values[i] >= t)
            return values[i - 1] + (t - values[i - 2]) / (values[i] - values[i - 2]) * (values[i + 1] - values[i - 1]);
    return values.back();
}

int level_sent(const std::string& text, const std::string& source, double start) {
    Transmitter tx;
    double volts = pwl_value(text, source, start + ui / 2);
    for (int level : {-3, -1, 1, 3})
        if (std::fabs(volts - source_p_volts(tx, level)) < 1e-6) return level;
    if (std::fabs(volts - tx.common_mode_v) < 1e-6) return 0;
    throw std::runtime_error("a level between the PAM4 levels");
}

// Pattern that a transmitter of the deck sends from symbol first to last,
// its symbol 0 starting at zero
Pattern decoded(const std::string& text, const std::string& source, double zero, long long first, long long last) {
    Pattern pattern{{}, false, first};
    for (long long j = first; j <= last; ++j) pattern.levels.push_back(level_sent(text, source, zero + j * ui));
    return pattern;
}

}  // namespace

TEST(run_in_gives_the_eye_of_a_running_link) {
    Parameters p = long_lane();
    std::vector<int> victim = victim_levels(victim_period);
    std::vector<int> far = far_aggressor_levels(far_aggressor_period), near = near_aggressor_levels(near_aggressor_period);
    const std::size_t far_offset = 5, near_offset = 1000;
    const double delay = 0.3 * ui;

    // patterns sent forever, aggressor offset k putting its symbol k under the victim's symbol 0
    Pattern victim_forever{victim, true};
    Pattern far_forever{far, true, -static_cast<long long>(far_offset)};
    Pattern near_forever{near, true, -static_cast<long long>(near_offset)};
    Eyes running = eyes_on(p, 21, delay, victim_forever, far_forever, near_forever, 127);

    LaneSymbols sent = lane_symbols(127, far_offset, near_offset);
    Pattern victim_run_in{sent.victim, false, -34};
    Pattern far_run_in{sent.far, false, -14}, near_run_in{sent.near, false, -14};
    Eyes from_run_in = eyes_on(p, 21, delay, victim_run_in, far_run_in, near_run_in, 127);
    CHECK_NEAR(from_run_in.upper, running.upper, 1e-12);
    CHECK_NEAR(from_run_in.middle, running.middle, 1e-12);
    CHECK_NEAR(from_run_in.lower, running.lower, 1e-12);

    // a silent start lacks the tails of the symbols before zero, which the
    // first 34 symbols show
    std::vector<int> compared(sent.victim.begin() + 34, sent.victim.end());
    Pattern victim_silent{compared, false};
    Pattern far_silent{far_aggressor_levels(127, far_offset), false};
    Pattern near_silent{near_aggressor_levels(127, near_offset), false};
    Eyes silent = eyes_on(p, 21, delay, victim_silent, far_silent, near_silent, 34);
    Eyes running_early = eyes_on(p, 21, delay, victim_forever, far_forever, near_forever, 34);
    CHECK(distance(silent, running_early) > 5e-3);
    CHECK(distance(eyes_on(p, 21, delay, victim_run_in, far_run_in, near_run_in, 34), running_early) < 1e-12);

    // an aggressor without its run-in misses its tails too
    Pattern quiet_far{far_aggressor_levels(127, far_offset), false};
    Eyes no_far_run_in = eyes_on(p, 21, delay, victim_run_in, quiet_far, near_run_in, 127);
    CHECK(distance(no_far_run_in, running) > 1e-6);
}

TEST(run_in_symbols_are_the_end_of_each_period) {
    LaneSymbols sent = lane_symbols(127, 3, 2040);
    std::vector<int> victim = victim_levels(victim_period);
    std::vector<int> far = far_aggressor_levels(far_aggressor_period), near = near_aggressor_levels(near_aggressor_period);
    CHECK(sent.victim.size() == 34u + 127u && sent.far.size() == 14u + 127u && sent.near.size() == 14u + 127u);
    for (int j = -34; j < 127; ++j) CHECK(sent.victim[j + 34] == victim[(j + 127) % 127]);

    // offset 3 wraps: its run-in starts at symbol 500 of the far pattern
    for (int j = -14; j < 127; ++j) {
        CHECK(sent.far[j + 14] == far[(j + 3 + 511) % 511]);
        CHECK(sent.near[j + 14] == near[(j + 2040) % 2047]);
    }
    CHECK_THROWS(lane_symbols(0, 0, 0));
}

TEST(run_in_search_matches_the_model_everywhere) {
    // short periods, every window checked one at a time on patterns with their run-in
    Parameters p = long_lane();
    std::vector<int> sent = victim_levels(40);
    std::vector<int> far_period = far_aggressor_levels(7), near_period = near_aggressor_levels(11);
    RunIn run_in{{3, -1, 1, 1, -3, 3, -1, -1, 1, -3, 3, 1, -1, -3, 3, 1, 1, -1, -3, 3, 3, -1, 1, -3,
                  1, 3, -3, -1, 1, 3, -1, -3, 1, 3},
                 14};
    AlignmentSearch found = search_alignment(p, 21, sent, far_period, near_period, 8, run_in);
    AlignmentSearch silent = search_alignment(p, 21, sent, far_period, near_period, 8);
    CHECK(std::fabs(found.worst_eye - silent.worst_eye) > 1e-4);

    double worst = 1e9;
    int worst_far = -1, worst_near = -1;
    double worst_delay = -1;
    Pattern victim{run_in.victim, false, -34};
    victim.levels.insert(victim.levels.end(), sent.begin(), sent.end());
    for (int step = 0; step < 8; ++step)
        for (int a = 0; a < 7; ++a)
            for (int b = 0; b < 11; ++b) {
                Pattern far{{}, false, -14}, near{{}, false, -14};
                for (int j = -14; j < 40; ++j) {
                    far.levels.push_back(far_period[(j + a + 70) % 7]);
                    near.levels.push_back(near_period[(j + b + 110) % 11]);
                }
                double eye = eyes_on(p, 21, step * ui / 8, victim, far, near, 40).worst;
                if (eye < worst) {
                    worst = eye;
                    worst_far = a;
                    worst_near = b;
                    worst_delay = step * ui / 8;
                }
            }
    CHECK_NEAR(found.worst_eye, worst, 1e-12);
    CHECK(found.far_offset == worst_far);
    CHECK(found.near_offset == worst_near);
    CHECK_NEAR(found.delay, worst_delay, 1e-16);

    CHECK_THROWS(search_alignment(p, 21, sent, far_period, near_period, 8, RunIn{{3, 2}, 14}));
    CHECK_THROWS(search_alignment(p, 21, sent, far_period, near_period, 8, RunIn{{3}, -1}));
}

TEST(run_in_of_the_deck_is_what_the_search_assumed) {
    // one delay step keeps the search over the full 511 x 2047 offsets short
    Parameters p = long_lane();
    std::vector<int> victim = victim_levels(127);
    LaneSymbols zero = lane_symbols(127, 0, 0);
    RunIn run_in{{zero.victim.begin(), zero.victim.begin() + 34}, 14};
    AlignmentSearch found = search_alignment(p, 21, victim, far_aggressor_levels(far_aggressor_period),
                                             near_aggressor_levels(near_aggressor_period), 1, run_in);

    // the transmitters the lane deck gets, read back symbol by symbol
    const double lead_in = lane_lead_in, delay = 0;
    std::string text = transmitters(victim, Aggressors::running, delay, lead_in, found.far_offset, found.near_offset,
                                    Start::run_in);
    Pattern victim_sent = decoded(text, "tx_v_p", lead_in, -40, 130);
    Pattern far_sent = decoded(text, "tx_a_p", lead_in + delay, -20, 130);
    Pattern near_sent = decoded(text, "tx_b_p", lead_in + delay, -20, 130);

    // quiet before the run-in, pattern symbols from it on
    for (long long j = -40; j < -34; ++j) CHECK(victim_sent.at(j) == 0);
    for (long long j = -20; j < -14; ++j) CHECK(far_sent.at(j) == 0 && near_sent.at(j) == 0);
    CHECK(victim_sent.at(-34) != 0 && far_sent.at(-14) != 0 && near_sent.at(-14) != 0);

    CHECK_NEAR(eyes_on(p, 21, found.delay, victim_sent, far_sent, near_sent, 127).worst, found.worst_eye, 1e-12);

    // the deck of a silent start gives other eyes over its first 34 symbols
    std::string silent = transmitters(victim, Aggressors::running, delay, lead_in, found.far_offset, found.near_offset);
    Eyes silent_eyes = eyes_on(p, 21, found.delay, decoded(silent, "tx_v_p", lead_in, -40, 130),
                               decoded(silent, "tx_a_p", lead_in, -20, 130),
                               decoded(silent, "tx_b_p", lead_in, -20, 130), 34);
    CHECK(distance(silent_eyes, eyes_on(p, 21, found.delay, victim_sent, far_sent, near_sent, 34)) > 5e-3);
}

TEST(run_in_deck_refuses_what_it_cannot_send) {
    // a victim that is not its own pattern, and a lead-in with no room for settling before the run-in
    CHECK_THROWS(transmitters({3, 1, -1, -3}, Aggressors::running, 0, lane_lead_in, 0, 0, Start::run_in));
    CHECK_THROWS(transmitters(victim_levels(127), Aggressors::running, 0, 34 * ui + 1e-9, 0, 0, Start::run_in));
    std::string quiet = transmitters(victim_levels(127), Aggressors::quiet, 0, lane_lead_in, 0, 0, Start::run_in);
    CHECK(level_sent(quiet, "tx_a_p", lane_lead_in) == 0 && level_sent(quiet, "tx_v_p", lane_lead_in - 34 * ui) != 0);
}

TEST(run_in_of_the_lane_covers_the_model_pulses) {
    Parameters p = long_lane();
    RunIn run_in = lane_run_in(p);
    std::vector<int> victim = victim_levels(victim_period);
    CHECK(run_in.victim == std::vector<int>(victim.end() - 34, victim.end()));
    CHECK(run_in.aggressor == 14);

    // a victim tail and an aggressor tail two UI past the run-in
    Parameters longer = p;
    longer.victim.volts.resize(longer.victim.volts.size() + 128, 1e-4);
    CHECK_THROWS(lane_run_in(longer));
    longer = p;
    longer.near.volts.resize(longer.near.volts.size() + 128, 1e-4);
    CHECK_THROWS(lane_run_in(longer));
}
