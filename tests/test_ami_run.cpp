// Known answers for reading the AMI library's samples and matching them to symbols
#include <cmath>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include "ami_run.hpp"
#include "check.hpp"

using namespace jaspra;

namespace {

constexpr double ui = 500e-12;

std::string write_run(const std::string& name, const std::string& text) {
    std::filesystem::path path = std::filesystem::temp_directory_path() / ("jaspra_ami_run_" + name + ".txt");
    std::ofstream(path) << text;
    return path.string();
}

template <typename F>
bool throws(F f) {
    try {
        f();
    } catch (const std::exception&) {
        return true;
    }
    return false;
}

// Symbol k of a waveform with a run-in of 2 sampled 300 ps after its launch
// (the pulse peak), with a value of level * 0.1 less k mV
AmiRun sampled(const std::vector<int>& sent, int run_in, double peak) {
    AmiRun run;
    for (std::size_t k = 0; k < sent.size(); ++k) {
        run.times.push_back((k + run_in) * ui + peak + 20e-12);
        run.values.push_back(sent[k] * 0.1 - k * 1e-3);
        run.levels.push_back(sent[k]);
    }
    return run;
}

}  // namespace

TEST(ami_run_reads_samples_and_figures) {
    AmiRun run = read_ami_run(write_run("good", "init (jaspra (Mode \"replay\"))\n"
                                                "sample 7.46875e-10 0.1 1\n"
                                                "sample 1.246875e-09 -0.3 -3\n"
                                                "lock 1\ndwell_code 49\n"));
    CHECK(run.times.size() == 2);
    CHECK_NEAR(run.times[1], 1.246875e-9, 1e-18);
    CHECK_NEAR(run.values[1], -0.3, 1e-12);
    CHECK(run.levels[0] == 1 && run.levels[1] == -3);
    CHECK(run.figures.at("lock") == 1 && run.figures.at("dwell_code") == 49);
    CHECK(run.init == " (jaspra (Mode \"replay\"))");
}

TEST(ami_run_fails_on_missing_or_garbled_input) {
    CHECK(throws([] { read_ami_run("/nonexistent/jaspra_ami_run.txt"); }));
    CHECK(throws([] { read_ami_run(write_run("no_init", "sample 1e-9 0.1 1\n")); }));
    CHECK(throws([] { read_ami_run(write_run("short", "init x\nsample 1e-9 0.1\n")); }));
    CHECK(throws([] { read_ami_run(write_run("text", "init x\nsample 1e-9 volts 1\n")); }));
    CHECK(throws([] { read_ami_run(write_run("level", "init x\nsample 1e-9 0.1 2\n")); }));
    CHECK(throws([] { read_ami_run(write_run("unknown", "init x\nlocked 1\n")); }));
    CHECK(throws([] { read_ami_run(write_run("twice", "init x\nlock 1\nlock 0\n")); }));
}

TEST(ami_eye_matches_samples_to_symbols) {
    std::vector<int> sent = {3, -1, 1, -3, 1, 3, -3, -1};
    AmiRun run = sampled(sent, 2, 300e-12);
    AmiEye eye = ami_eye(run, sent, 300e-12, 2, ui);
    CHECK(eye.errors == 0);
    CHECK(eye.values.size() == sent.size());
    CHECK_NEAR(eye.values[3], -0.3 - 3e-3, 1e-12);

    // upper eye: lowest +3 (symbol 5, 0.295) less highest +1 (symbol 2, 0.098)
    CHECK_NEAR(eye.eyes.upper, 0.3 - 5e-3 - (0.1 - 2e-3), 1e-12);
    // middle: lowest +1 (0.096) less highest -1 (symbol 1, -0.101)
    CHECK_NEAR(eye.eyes.middle, 0.096 + 0.101, 1e-12);
    CHECK_NEAR(eye.eyes.worst, std::min({eye.eyes.upper, eye.eyes.middle, eye.eyes.lower}), 1e-15);

    // a decision that differs from the level sent is an error
    run.levels[2] = -1;
    CHECK(ami_eye(run, sent, 300e-12, 2, ui).errors == 1);
}

TEST(ami_eye_fails_when_the_time_base_is_off) {
    std::vector<int> sent = {3, -1, 1, -3};
    AmiRun run = sampled(sent, 2, 300e-12);

    // a peak one UI late puts every sample on the symbol before: symbol 3 has none
    CHECK(throws([&] { ami_eye(run, sent, 800e-12, 2, ui); }));
    // a missing run-in puts them two symbols late
    CHECK(throws([&] { ami_eye(run, sent, 300e-12, 0, ui); }));
    // two samples of one symbol
    run.times.push_back(run.times[1] + 10e-12);
    run.values.push_back(0);
    run.levels.push_back(-1);
    CHECK(throws([&] { ami_eye(run, sent, 300e-12, 2, ui); }));
}

TEST(impulse_columns_give_the_pulse_back) {
    // a pulse of 2.5 UI at 4 samples a UI, with a tail that changes sign
    std::vector<double> pulse = {0.0, 0.1, 0.4, 0.9, 1.0, 0.7, 0.3, 0.1, -0.05, -0.02};
    auto columns = impulse_columns({pulse, {0.5, 0.5, 0.5, 0.5}}, 4, 16);
    CHECK(columns.size() == 2 && columns[0].size() == 16);
    for (int n = 0; n < 16; ++n) {
        double sum = 0;
        for (int m = std::max(0, n - 3); m <= n; ++m) sum += columns[0][m];
        CHECK_NEAR(sum, n < 10 ? pulse[n] : 0.0, 1e-12);
    }
    // a flat pulse of one UI is a channel without loss: one step of 0.5
    CHECK_NEAR(columns[1][0], 0.5, 1e-15);
    for (int n = 1; n < 16; ++n) CHECK_NEAR(columns[1][n], 0.0, 1e-15);
    CHECK(throws([] { impulse_columns({{}}, 4, 8); }));
    CHECK(throws([] { impulse_columns({std::vector<double>(9, 1.0)}, 4, 8); }));
    CHECK(throws([] { impulse_columns({{0.1, std::nan("")}}, 4, 8); }));
}

TEST(code_distance_wraps_the_circle) {
    CHECK(code_distance(49, 51) == 2);
    CHECK(code_distance(51, 49) == 2);
    CHECK(code_distance(63, 1) == 2);
    CHECK(code_distance(1, 63) == 2);
    CHECK(code_distance(0, 32) == 32);
    CHECK(throws([] { code_distance(64, 0); }));
    CHECK(throws([] { code_distance(0, -1); }));
}
