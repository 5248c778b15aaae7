// Known answers for the logic bench's own measurements
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "check.hpp"
#include "harness.hpp"
#include "reset_figure.hpp"

using namespace jaspra;
using namespace jaspra::logicbench;
using model::pi_step;
using model::ui;

namespace {

std::string read_case(const std::string& name) {
    std::ifstream file("logic/cases/" + name);
    if (!file) throw std::runtime_error("no case file " + name);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

bool rejects(const std::string& name) {
    try {
        parse_reset_log(read_case(name));
    } catch (const std::runtime_error&) {
        return true;
    }
    return false;
}

}  // namespace

TEST(reset_log_clean_and_missing_reset) {
    ResetFigure clean = parse_reset_log(read_case("reset_clean.log"));
    CHECK(clean.unknown_outputs == 0);
    CHECK(clean.checks == 128);

    // the copy without the interpolator reset leaves pi_sel and pi_wt unknown
    ResetFigure missing = parse_reset_log(read_case("reset_missing_reset.log"));
    CHECK(missing.unknown_outputs == 2);
    CHECK(missing.checks == 128);
}

TEST(reset_log_rejects_what_it_cannot_read) {
    CHECK(rejects("reset_empty.log"));
    CHECK(rejects("reset_no_figure.log"));
    CHECK(rejects("reset_garbled.log"));
    CHECK(rejects("reset_twice.log"));
    CHECK(rejects("reset_no_checks.log"));
    CHECK(rejects("reset_negative.log"));
}

TEST(flat_top_pulse_levels) {
    model::Pulse pulse = flat_top_pulse(0.3, 0);
    CHECK_NEAR(pulse.at(pulse_centre), 0.3, 1e-12);
    CHECK_NEAR(pulse.at(pulse_centre - 0.25 * ui), 0.3, 1e-12);
    CHECK_NEAR(pulse.at(pulse_centre + 0.5 * ui), 0.15, 1e-12);
    CHECK_NEAR(pulse.at(pulse_centre - 0.5 * ui), 0.15, 1e-12);
    CHECK_NEAR(pulse.at(pulse_centre + 0.75 * ui), 0, 1e-12);
    CHECK_NEAR(pulse.at(pulse_centre + 1.0 * ui), 0, 1e-12);

    // two neighbours of one level add to a flat line
    for (double t : {0.3, 0.5, 0.6, 0.7})
        CHECK_NEAR(pulse.at(pulse_centre + t * ui) + pulse.at(pulse_centre + (t - 1) * ui), 0.3, 1e-12);
}

TEST(flat_top_pulse_tail) {
    model::Pulse pulse = flat_top_pulse(0.3, 0.08);
    CHECK_NEAR(pulse.at(pulse_centre), 0.3, 1e-12);
    CHECK_NEAR(pulse.at(pulse_centre + 1.5 * ui), 0.024, 1e-12);
    CHECK_NEAR(pulse.at(pulse_centre + 1.0 * ui), 0.008, 1e-12);
    CHECK_NEAR(pulse.at(pulse_centre + 2.0 * ui), 0.008, 1e-12);
    CHECK_NEAR(pulse.at(pulse_centre - 1.0 * ui), 0, 1e-12);
    CHECK_NEAR(pulse.at(pulse_centre + 0.5 * ui), 0.15, 1e-12);
}

TEST(phase_from_best_sign_and_size) {
    CHECK_NEAR(phase_from_best(pulse_centre + 3 * ui + 2 * pi_step), 2, 1e-9);
    CHECK_NEAR(phase_from_best(pulse_centre - 5 * ui - 3.5 * pi_step), -3.5, 1e-9);
    CHECK_NEAR(phase_from_best(pulse_centre + 14 * ui - 15 * pi_step), -15, 1e-9);

    // symbols sent 300 ppm slow: the centres drift late
    double transmitter_ui = ui * (1 + 300e-6);
    CHECK_NEAR(phase_from_best(pulse_centre + 1000 * transmitter_ui + pi_step, transmitter_ui), 1, 1e-9);
    CHECK_NEAR(phase_from_best(pulse_centre + 1000 * transmitter_ui + pi_step), 10.6, 1e-6);
}

TEST(two_thirds_of_the_level) {
    KnownLane lane;
    lane.outer_level = 21.3 * lane.dac_step;
    CHECK_NEAR(two_thirds_level_codes(lane), 14.2, 1e-9);
    lane.dac_step = 2 * 14e-3;
    CHECK_NEAR(two_thirds_level_codes(lane), 7.1, 1e-9);
}

TEST(checks_count_failures) {
    Checks checks;
    CHECK(checks.expect(true, "holds"));
    CHECK(!checks.expect(false, "fails"));
    CHECK(checks.expect(true, "holds again"));
    CHECK(checks.count() == 3);
    CHECK(checks.failures() == 1);
    CHECK(checks.failed().at(0) == "fails");
}
