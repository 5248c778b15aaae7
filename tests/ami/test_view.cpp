// Known answers for the AMI library's parameters, corner file and receiver
#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include "ami_run.hpp"
#include "bench.hpp"
#include "check.hpp"
#include "clean_lane.hpp"
#include "corner_data.hpp"
#include "decks.hpp"
#include "settings.hpp"
#include "view.hpp"

using namespace jaspra;
using namespace jaspra::model;
using jaspra::ami_tests::per_ui;
using jaspra::ami_tests::triangle;

namespace {


template <typename F>
bool throws(F f) {
    try {
        f();
    } catch (const std::exception&) {
        return true;
    }
    return false;
}

Parameters clean_corner() {
    Parameters p = ami_tests::clean_corner("typical");
    p.ctle = ami_tests::rect_ctle(1.0, 4);
    return p;
}

std::vector<double> matrix(const std::vector<std::vector<double>>& pulses, std::size_t rows) {
    std::vector<double> flat;
    for (const auto& column : impulse_columns(pulses, per_ui, rows)) flat.insert(flat.end(), column.begin(), column.end());
    return flat;
}

// The host's waveform: each symbol, +3 as 1.0, through the victim's column
std::vector<double> host_wave(const std::vector<int>& levels, const std::vector<double>& impulse, std::size_t rows) {
    std::vector<double> stimulus;
    for (int level : levels) stimulus.insert(stimulus.end(), per_ui, level / 3.0);
    std::vector<double> wave(stimulus.size(), 0.0);
    for (std::size_t n = 0; n < wave.size(); ++n)
        for (std::size_t k = 0; k < rows && k <= n; ++k) wave[n] += impulse[k] * stimulus[n - k];
    return wave;
}

// code 27 samples 247 ps into a symbol, code 11 at the triangles' peak
std::string codes(int pi = 27) {
    return "(PI_Code " + std::to_string(pi) +
           ") (DAC_Code 14) (Trim_u0 -4) (Trim_m0 6) (Trim_l0 -2) (Trim_u180 3) (Trim_m180 -7) (Trim_l180 1) "
           "(Trim_e90 -5) (Trim_e270 8)";
}

std::string parameters(const std::string& more) {
    return "(jaspra (Corner \"typical\") (Corner_Data \"typical.corner\") " + more + ")";
}

// Samples of a replay through View, as the driver would list them
AmiRun replay(const Parameters& corner, const std::string& text, const std::vector<double>& impulse, long rows,
              int aggressors, std::vector<double> wave, long block) {
    ami::Settings settings = ami::parse_settings(text);
    std::vector<double> init = impulse;
    ami::View view(settings, corner, init.data(), rows, aggressors, ui / per_ui, ui);
    AmiRun run;
    std::vector<double> clocks(block / per_ui + 16);
    for (std::size_t start = 0; start < wave.size(); start += block) {
        long size = std::min<long>(block, wave.size() - start);
        view.get_wave(wave.data() + start, size, clocks.data());
        std::string report = view.report();
        std::size_t open = report.find("(Samples \"");
        if (open == std::string::npos) continue;
        std::string list = report.substr(open + 10, report.find('"', open + 10) - open - 10);
        std::istringstream samples(list);
        std::string sample;
        while (samples >> sample) {
            double t = 0, v = 0;
            int level = 0;
            std::sscanf(sample.c_str(), "%lf:%lf:%d", &t, &v, &level);
            run.times.push_back(t);
            run.values.push_back(v);
            run.levels.push_back(level);
        }
    }
    return run;
}

}  // namespace

TEST(ami_settings_read_codes_and_alignment) {
    ami::Settings s = ami::parse_settings(parameters(codes() +
                                                     " (Aggressor_Delay 2.578e-10) (Far_Offset 478) (Near_Offset 442)"
                                                     " (Victim_Run_In 34) (Aggressor_Run_In 14) (Noise 0) (Seed 7)"));
    CHECK(s.corner == "typical" && s.corner_data == "typical.corner");
    CHECK(s.codes && s.codes->pi == 27 && s.codes->dac == 14);
    CHECK(s.codes->trims[0] == -4 && s.codes->trims[4] == -7 && s.codes->trims[7] == 8);
    CHECK(s.alignment && s.alignment->far_offset == 478 && s.alignment->near_offset == 442);
    CHECK_NEAR(s.alignment->delay, 257.8e-12, 1e-18);
    CHECK(s.alignment->victim_run_in == 34 && s.alignment->aggressor_run_in == 14);
    CHECK(!s.noise && s.seed == 7);

    ami::Settings training = ami::parse_settings(parameters("(PI_Code -1) (DAC_Code -1) (Trim_u0 0)"));
    CHECK(!training.codes && !training.alignment);
}

TEST(ami_settings_refuse_what_they_cannot_use) {
    CHECK(throws([] { ami::parse_settings(parameters("(PI_Code 27) (DAC_Code -1)")); }));
    CHECK(throws([] { ami::parse_settings(parameters("(PI_Code -1) (DAC_Code -1) (Trim_m0 3)")); }));
    CHECK(throws([] { ami::parse_settings(parameters("(PI_Code 64) (DAC_Code 14)")); }));
    CHECK(throws([] { ami::parse_settings(parameters("(PI_Code 2.5) (DAC_Code 14)")); }));
    CHECK(throws([] { ami::parse_settings(parameters("(Trim_x0 1)")); }));
    CHECK(throws([] { ami::parse_settings(parameters("(Gain 1)")); }));
    CHECK(throws([] { ami::parse_settings(parameters("(Noise 1) (Noise 0)")); }));
    CHECK(throws([] { ami::parse_settings(parameters("(Far_Offset 3) (Near_Offset 4)")); }));
    CHECK(throws([] { ami::parse_settings(parameters("(Aggressor_Delay 6e-10) (Far_Offset 0) (Near_Offset 0) "
                                                     "(Victim_Run_In 0) (Aggressor_Run_In 0)")); }));
    CHECK(throws([] { ami::parse_settings("(jaspra (Corner_Data \"x\"))"); }));
    CHECK(throws([] { ami::parse_settings("(jaspra (Corner \"typical\") (Corner_Data \"x\")"); }));
    CHECK(throws([] { ami::parse_settings("(jaspra (Corner typical) (Corner_Data \"x\"))"); }));
    CHECK(throws([] { ami::parse_settings("(jaspra (Corner \"typical) (Corner_Data \"x\"))"); }));
}

TEST(ami_corner_data_round_trip_and_garbled_files) {
    Parameters p = clean_corner();
    p.ctle_noise_rms = 0.7e-3;
    p.clock_load = {1e-12, -2e-12, 3e-12, 0};
    std::ostringstream out;
    ami::write_corner_data(out, p);
    std::istringstream in(out.str());
    Parameters back = ami::read_corner_data(in);
    CHECK(back.corner == "typical");
    CHECK_NEAR(back.offset[7], -19.2e-3, 1e-15);
    CHECK_NEAR(back.dac_volts[31], 0.434, 1e-12);
    CHECK_NEAR(back.pi_delay[63], 200e-12 + 63 * pi_step, 1e-21);
    CHECK_NEAR(back.clock_load[2], 3e-12, 1e-21);
    CHECK_NEAR(back.ctle_noise_rms, 0.7e-3, 1e-15);
    CHECK(back.ctle.volts.size() == p.ctle.volts.size());

    auto garbled = [&](const std::string& from, const std::string& to) {
        std::string text = out.str();
        text.replace(text.find(from), from.size(), to);
        std::istringstream bad(text);
        return throws([&] { ami::read_corner_data(bad); });
    };
    CHECK(garbled("end\n", ""));
    CHECK(garbled("trim_up ", "trim_upper "));
    CHECK(garbled("ctle_offset 0", "ctle_offset nan"));
    CHECK(garbled("corner typical\n", ""));
    CHECK(garbled("jaspra-ami-corner 1", "jaspra-ami-corner 2"));
    CHECK(garbled("clock_load 1e-12 ", "clock_load "));
}

TEST(ami_view_known_answer_on_a_flat_channel) {
    // a channel without loss at 0.3 V for +3, the identity CTLE and a code
    // that samples 247 ps into each symbol: every sample is level * 0.1
    std::vector<int> levels = victim_levels(120);
    long rows = 2 * per_ui;
    std::vector<double> impulse = matrix({std::vector<double>(per_ui, 0.3)}, rows);
    std::vector<double> wave = host_wave(levels, impulse, rows);
    for (double gain : {1.0, 2.0}) {
        Parameters corner = clean_corner();
        for (double& v : corner.ctle.volts) v *= gain;
        AmiRun run = replay(corner, parameters(codes()), impulse, rows, 0, wave, 1000);
        CHECK(run.times.size() >= 100);
        for (std::size_t i = 0; i < run.times.size(); ++i) {
            long long symbol = static_cast<long long>(std::floor(run.times[i] / ui));
            CHECK_NEAR(std::fmod(run.times[i], ui), 246.875e-12, 1e-15);
            CHECK_NEAR(run.values[i], gain * 0.1 * levels.at(symbol), 1e-9);
            // the DAC at code 14 puts the outer thresholds at 196 mV, between the levels at gain 1
            if (gain == 1.0) CHECK(run.levels[i] == levels[symbol]);
        }
    }
}

TEST(ami_view_refuses_another_corner_and_a_bad_matrix) {
    Parameters corner = clean_corner();
    long rows = 2 * per_ui;
    std::vector<double> impulse = matrix({std::vector<double>(per_ui, 0.3)}, rows);
    ami::Settings slow = ami::parse_settings("(jaspra (Corner \"slow\") (Corner_Data \"x\"))");
    CHECK(throws([&] { ami::View(slow, corner, impulse.data(), rows, 0, ui / per_ui, ui); }));
    ami::Settings typical = ami::parse_settings(parameters(codes()));
    CHECK(throws([&] { ami::View(typical, corner, impulse.data(), rows, 1, ui / per_ui, ui); }));
    CHECK(throws([&] { ami::View(typical, corner, impulse.data(), rows, 2, ui / per_ui, ui); }));
    CHECK(throws([&] { ami::View(typical, corner, impulse.data(), rows, 0, ui / 48.5, ui); }));
    CHECK(throws([&] { ami::View(typical, corner, impulse.data(), rows, 0, ui / per_ui, 2 * ui); }));
    impulse[3] = std::nan("");
    CHECK(throws([&] { ami::View(typical, corner, impulse.data(), rows, 0, ui / per_ui, ui); }));
}

TEST(ami_view_agrees_with_the_model_on_the_lane_symbols) {
    // triangles at the pads through the identity CTLE are the model's
    // eye-node pulses, so the library's samples must be the model's own
    Parameters corner = clean_corner();
    std::vector<double> victim = triangle(0.3, 0, 6), far = triangle(0.05, 10, 6), near = triangle(-0.04, 20, 6);
    long rows = victim.size() + per_ui;
    std::vector<double> impulse = matrix({victim, far, near}, rows);

    const int count = 127, far_offset = 478, near_offset = 442;
    const double delay = 257.8e-12;
    LaneSymbols sent = lane_symbols(count, far_offset, near_offset);
    std::vector<int> levels = sent.victim;
    levels.insert(levels.end(), 40, 0);
    std::vector<double> wave = host_wave(levels, std::vector<double>(impulse.begin(), impulse.begin() + rows), rows);
    std::ostringstream text;
    text << codes(11) << " (Aggressor_Delay " << delay << ") (Far_Offset " << far_offset << ") (Near_Offset "
         << near_offset << ") (Victim_Run_In " << victim_run_in << ") (Aggressor_Run_In " << aggressor_run_in << ")";
    AmiRun run = replay(corner, parameters(text.str()), impulse, rows, 2, wave, 1000);

    Parameters model = corner;
    model.victim = {0, ui / per_ui, victim};
    model.far = {0, ui / per_ui, far};
    model.near = {0, ui / per_ui, near};
    long long first = -static_cast<long long>(victim_run_in), aggressor_first = -static_cast<long long>(aggressor_run_in);
    ModelEyes eyes = model_eyes(model, 11, delay, {sent.victim, false, first}, {sent.far, false, aggressor_first},
                                {sent.near, false, aggressor_first}, 0, count);
    double peak = 64 * ui / per_ui;
    AmiEye ami = ami_eye(run, victim_levels(count), peak, victim_run_in, ui);
    CHECK(ami.errors == 0);

    // the library's aggressors run on past the lane's last symbol, which only the last one can feel
    for (int k = 0; k < count - 1; ++k) CHECK_NEAR(ami.values[k], eyes.samples.values[k], 1e-6);

    // another window of the aggressors gives other samples
    std::string other = text.str();
    other.replace(other.find("(Far_Offset 478)"), 16, "(Far_Offset 0)");
    AmiEye moved = ami_eye(replay(corner, parameters(other), impulse, rows, 2, wave, 1000), victim_levels(count), peak,
                           victim_run_in, ui);
    double largest = 0;
    for (int k = 0; k < count; ++k) largest = std::max(largest, std::fabs(moved.values[k] - ami.values[k]));
    CHECK(largest > 0.01);
}

TEST(ami_view_block_size_does_not_change_decisions) {
    Parameters corner = clean_corner();
    std::vector<double> victim = triangle(0.3, 0, 6);
    long rows = victim.size() + per_ui;
    std::vector<double> impulse = matrix({victim}, rows);
    std::vector<double> wave = host_wave(victim_levels(300), impulse, rows);
    AmiRun whole = replay(corner, parameters(codes()), impulse, rows, 0, wave, wave.size());
    for (long block : {1000L, 64L, 77L}) {
        AmiRun split = replay(corner, parameters(codes()), impulse, rows, 0, wave, block);
        CHECK(split.times.size() == whole.times.size());
        for (std::size_t i = 0; i < whole.times.size(); ++i) {
            CHECK(split.levels[i] == whole.levels[i]);
            CHECK_NEAR(split.values[i], whole.values[i], 1e-12);
        }
    }
}
