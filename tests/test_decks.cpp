// Known answers for the shared deck writers and the deck runner
#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <functional>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "decks.hpp"
#include "interpolator.hpp"

using namespace jaspra;
namespace fs = std::filesystem;

namespace {

std::vector<std::string> words_of(const std::string& text) {
    std::string joined = text;
    for (std::size_t at; (at = joined.find("\n+")) != std::string::npos;) joined.replace(at, 2, " ");
    std::istringstream stream(joined);
    std::vector<std::string> words;
    for (std::string word; stream >> word;) words.push_back(word);
    return words;
}

// Times of the PWL points of source name in a transmitter include file
std::vector<double> pwl_times(const std::string& text, const std::string& name) {
    auto start = text.find("V" + name + " ");
    if (start == std::string::npos) throw std::runtime_error("no source " + name);
    auto open = text.find("PWL(", start), close = text.find(')', open);
    auto values = words_of(text.substr(open + 4, close - open - 4));
    std::vector<double> times;
    for (std::size_t i = 0; i + 1 < values.size(); i += 2)
        if (values[i] != "+") times.push_back(std::stod(values[i]));
    return times;
}

// Value of source name's PWL at time t, by linear interpolation
double pwl_at(const std::string& text, const std::string& name, double t) {
    auto start = text.find("V" + name + " ");
    if (start == std::string::npos) throw std::runtime_error("no source " + name);
    auto open = text.find("PWL(", start), close = text.find(')', open);
    std::vector<double> points;
    for (const std::string& word : words_of(text.substr(open + 4, close - open - 4)))
        if (word != "+") points.push_back(std::stod(word));
    for (std::size_t i = 2; i + 1 < points.size(); i += 2)
        if (points[i] >= t) {
            double fraction = (t - points[i - 2]) / (points[i] - points[i - 2]);
            return points[i - 1] + fraction * (points[i + 1] - points[i - 1]);
        }
    throw std::runtime_error("time beyond the PWL of " + name);
}

std::string error_of(const std::function<void()>& body) {
    try {
        body();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// A project root whose benches/run.sh is a stand-in: it copies the deck's
// canned log into the run folder, writes the outputs named in the deck's
// second line and exits with the code in its third
struct FakeRoot {
    fs::path path;
    FakeRoot() {
        std::string pattern = (fs::temp_directory_path() / "jaspra_decks_XXXXXX").string();
        if (!mkdtemp(pattern.data())) throw std::runtime_error("cannot make a scratch folder");
        path = pattern;
        fs::create_directories(path / "benches");
        std::ofstream script(path / "benches/run.sh");
        script << "#!/bin/sh\n"
               << "deck=$1 rundir=$3\n"
               << "mkdir -p \"$rundir\"\n"
               << "stem=$(basename \"$deck\" .sp)\n"
               << "sed -n '4,$p' \"$deck\" > \"$rundir/$stem.log\"\n"
               << "for output in $(sed -n 2p \"$deck\"); do echo data > \"$rundir/$output\"; done\n"
               << "exit $(sed -n 3p \"$deck\")\n";
        script.close();
        fs::permissions(path / "benches/run.sh", fs::perms::owner_all);
    }
    ~FakeRoot() { fs::remove_all(path); }

    fs::path deck(const std::string& outputs, int exit_code, const std::string& log) {
        fs::path file = path / "case.sp";
        std::ofstream(file) << "case\n" << outputs << "\n" << exit_code << "\n" << log;
        return file;
    }
};

}  // namespace

TEST(decks_trim_port_is_sign_magnitude) {
    CHECK(trim_port_value(5) == 37);
    CHECK(trim_port_value(-5) == 5);
    CHECK(trim_port_value(0) == 0);
    CHECK(trim_port_value(31) == 63);
    CHECK(trim_port_value(-31) == 31);
    CHECK_THROWS(trim_port_value(32));
    CHECK_THROWS(trim_port_value(-32));
}

TEST(decks_receiver_ports_in_order) {
    ReceiverSettings settings;
    settings.interpolator = interpolator_controls(9);
    settings.dac_code = 5;
    settings.trims = {0, 0, trim_port_value(3), 0, 0, 0, 0, trim_port_value(-2)};
    settings.cal_en = true;
    auto words = words_of(receiver_instance(settings));

    std::size_t controls = settings.interpolator.size();
    CHECK(words.size() == 2 + 7 + controls + 5 + 48 + 2 + 33 + 1 + 2);
    CHECK(words.front() == "xrx" && words.back() == "rx_top");
    CHECK(words[7] == "iref");
    for (std::size_t i = 0; i < controls; ++i)
        CHECK(words[8 + i] == (settings.interpolator[i] ? "vpwr_rx" : "vgnd_rx"));

    // DAC code 5, lsb first
    std::size_t dac = 8 + controls;
    CHECK(words[dac] == "vpwr_rx" && words[dac + 1] == "vgnd_rx" && words[dac + 2] == "vpwr_rx");
    CHECK(words[dac + 3] == "vgnd_rx" && words[dac + 4] == "vgnd_rx");

    // slicer 2 at +3: bits 0 and 1 and the sign; slicer 7 at -2: bit 1 alone
    std::size_t trims = dac + 5;
    std::vector<std::string> l0(words.begin() + trims + 12, words.begin() + trims + 18);
    CHECK((l0 == std::vector<std::string>{"vpwr_rx", "vpwr_rx", "vgnd_rx", "vgnd_rx", "vgnd_rx", "vpwr_rx"}));
    std::vector<std::string> e270(words.begin() + trims + 42, words.begin() + trims + 48);
    CHECK((e270 == std::vector<std::string>{"vgnd_rx", "vpwr_rx", "vgnd_rx", "vgnd_rx", "vgnd_rx", "vgnd_rx"}));

    CHECK(words[trims + 48] == "vpwr_rx");  // cal_en
    CHECK(words[trims + 49] == "vgnd_rx");  // pd
    CHECK(words[trims + 50] == "dout0");
    CHECK(words[trims + 82] == "clk250");
    CHECK(words[trims + 83] == "cm_ok");
    CHECK(words[trims + 84] == "vpwr_rx");
}

TEST(decks_receiver_cm_ok_follows_clk250) {
    ReceiverSettings settings;
    settings.interpolator = interpolator_controls(0);
    settings.cm_ok_port = true;
    auto words = words_of(receiver_instance(settings, board_rails));
    auto clk250 = std::find(words.begin(), words.end(), "clk250");
    CHECK(clk250 != words.end() && clk250[1] == "cm_ok" && clk250[2] == "vpwr" && clk250[3] == "0");
    CHECK(contains(logic_loads(true), "ccm_ok cm_ok vgnd_rx"));
    CHECK(!contains(logic_loads(false), "cm_ok"));
}

TEST(decks_receiver_rejects_bad_settings) {
    ReceiverSettings settings;
    settings.interpolator = std::vector<int>(72, 0);
    CHECK(!receiver_instance(settings).empty());
    settings.interpolator = std::vector<int>(71, 0);
    CHECK_THROWS(receiver_instance(settings));
    settings.interpolator = std::vector<int>(72, 2);
    CHECK_THROWS(receiver_instance(settings));
    settings.interpolator = std::vector<int>(80, 0);
    settings.dac_code = 32;
    CHECK_THROWS(receiver_instance(settings));
    settings.dac_code = 0;
    settings.trims[3] = 64;
    CHECK_THROWS(receiver_instance(settings));
}

TEST(decks_aggressors_start_after_their_delay) {
    std::vector<int> victim = victim_levels(8);
    std::string text = transmitters(victim, Aggressors::running, 125e-12, 10e-9);

    // every level differs from the common mode, so each first ramp starts at its own lead-in
    CHECK_NEAR(pwl_times(text, "tx_v_p")[1], 10e-9, 1e-18);
    CHECK_NEAR(pwl_times(text, "tx_a_p")[1], 10.125e-9, 1e-18);
    CHECK_NEAR(pwl_times(text, "tx_b_n")[1], 10.125e-9, 1e-18);
    CHECK_NEAR(pwl_times(text, "tx_a_p").back(), 10.125e-9 + 8 * 500e-12, 1e-18);

    std::string zero = transmitters(victim, Aggressors::running, 0, 10e-9);
    CHECK_NEAR(pwl_times(zero, "tx_a_p")[1], 10e-9, 1e-18);

    CHECK_THROWS(transmitters(victim, Aggressors::running, -1e-12));
    CHECK_THROWS(transmitters({}, Aggressors::running, 0));
}

TEST(decks_aggressor_offsets_shift_their_data) {
    // symbol k of a run from offset 5 is symbol k + 5 of a run from zero
    std::string shifted = transmitters(victim_levels(8), Aggressors::running, 0, 10e-9, 5, 0);
    std::string longer = transmitters(victim_levels(13), Aggressors::running, 0, 10e-9);
    int moved = 0;
    for (int k = 0; k < 8; ++k) {
        double middle = 10e-9 + (k + 0.5) * 500e-12;
        double a = pwl_at(shifted, "tx_a_p", middle);
        CHECK_NEAR(a, pwl_at(longer, "tx_a_p", middle + 5 * 500e-12), 1e-9);
        CHECK_NEAR(pwl_at(shifted, "tx_b_p", middle), pwl_at(longer, "tx_b_p", middle), 1e-9);
        if (std::abs(a - pwl_at(longer, "tx_a_p", middle)) > 1e-3) ++moved;
    }
    CHECK(moved > 0);

    std::string near = transmitters(victim_levels(8), Aggressors::running, 0, 10e-9, 0, 3);
    for (int k = 0; k < 8; ++k) {
        double middle = 10e-9 + (k + 0.5) * 500e-12;
        CHECK_NEAR(pwl_at(near, "tx_b_n", middle), pwl_at(longer, "tx_b_n", middle + 3 * 500e-12), 1e-9);
        CHECK_NEAR(pwl_at(near, "tx_a_n", middle), pwl_at(longer, "tx_a_n", middle), 1e-9);
    }
}

TEST(decks_aggressor_offsets_wrap_at_the_period) {
    auto far = far_aggressor_levels(2 * far_aggressor_period + 20);
    auto near = near_aggressor_levels(near_aggressor_period + 20);
    for (std::size_t k = 0; k < 20; ++k) {
        CHECK(far[k + far_aggressor_period] == far[k]);
        CHECK(near[k + near_aggressor_period] == near[k]);
    }
    CHECK(far_aggressor_levels(20, 7) == std::vector<int>(far.begin() + 7, far.begin() + 27));
    CHECK(far_aggressor_levels(20, far_aggressor_period + 7) == far_aggressor_levels(20, 7));
    CHECK(near_aggressor_levels(20, 2046) == std::vector<int>(near.begin() + 2046, near.begin() + 2066));
    CHECK(far_aggressor_levels(20, 1) != far_aggressor_levels(20));
    auto victim = victim_levels(victim_period + 4);
    for (std::size_t k = 0; k < 4; ++k) CHECK(victim[k + victim_period] == victim[k]);
}

TEST(decks_quiet_aggressors_hold_the_common_mode) {
    std::string text = transmitters(victim_levels(8), Aggressors::quiet, 0);
    CHECK(pwl_times(text, "tx_a_p")[1] >= 1.0);
    CHECK(pwl_times(text, "tx_b_p")[1] >= 1.0);
}

TEST(decks_patterns_are_the_stated_prbs) {
    // PRBS7 from 0x7f starts 0000 0010, so Gray 00 00 00 10 gives -3 -3 -3 +3
    auto victim = victim_levels(4);
    CHECK((victim == std::vector<int>{-3, -3, -3, 3}));
    CHECK(far_aggressor_levels(20).size() == 20u);
    CHECK(near_aggressor_levels(20) != far_aggressor_levels(20));
}

TEST(decks_surroundings_package_and_rails) {
    std::string packaged = lane_surroundings(Surroundings{fs::path("/nonexistent"), true, true});
    CHECK(contains(packaged, "lbond_vdd1 bond_vdd1 vpwr_pad 1n"));
    CHECK(contains(packaged, "lbond_vss2 bond_vss2 vgnd_rx 1n"));
    CHECK(contains(packaged, "rbond_vdd2 vpwr bond_vdd2 0.1"));
    CHECK(contains(packaged, "cpad_vdd vpwr_pad 0 1p"));
    CHECK(contains(packaged, "vsense_rx vpwr_pad vpwr_rx 0"));
    CHECK(contains(packaged, "pulse(0 {vdd} 100p"));

    std::string direct = lane_surroundings(Surroundings{fs::path("/nonexistent"), false, false});
    CHECK(!contains(direct, "bond"));
    CHECK(contains(direct, "vsense_rx vpwr vpwr_rx 0"));
    CHECK(contains(direct, "vck0 s0 0 0"));
}

TEST(decks_settled_thresholds_hold_the_dac_outputs_until_release) {
    std::string text = settled_thresholds(6e-9);
    for (const char* node : {"vtp", "vtn", "vmid"}) {
        std::string name = node;
        CHECK(contains(text, "ssettle_" + name + " xrx." + name + " settle_" + name + " settle_control 0 settle_switch"));
        CHECK(contains(text, "csettle_" + name + " settle_" + name + " vgnd_rx 1u"));
    }
    // closed (1) through the lead-in, open (0) from the release on
    CHECK(contains(text, "pwl(0 1 5.9e-09 1 6e-09 0)"));
    CHECK(contains(text, "vt=0.5"));
    CHECK(contains(settled_thresholds(12e-9, board_rails), "csettle_vtn settle_vtn 0 1u"));

    CHECK_THROWS(settled_thresholds(0));
    CHECK_THROWS(settled_thresholds(-6e-9));
    CHECK_THROWS(settled_thresholds(NAN));
    CHECK_THROWS(settled_thresholds(2e-6));
}

TEST(decks_front_end_is_the_slicerless_one_plus_eight_slicers) {
    std::string whole = front_end(true, chip_rails);
    std::string bare = front_end_without_slicers(true, chip_rails);
    CHECK(whole.rfind(bare, 0) == 0);
    CHECK(!contains(bare, " slicer\n"));
    std::string rest = whole.substr(bare.size());
    CHECK(std::count(rest.begin(), rest.end(), '\n') == 8);
    CHECK(contains(rest, "xs7 ep en cmref cmref vgnd_rx q7 qb7"));
    CHECK(contains(bare, "xafe inp inn ep en iref vgnd_rx vpwr_rx cmref nbias vpwr_rx vgnd_rx afe"));
}

TEST(decks_front_end_transient_writes_the_eye_nodes) {
    EyeTransient transient;
    transient.solver = "* solver\n.options klu\n";
    transient.step = "2p";
    transient.stop_s = 26e-9;
    transient.eye_table = "/runs/calibration/eye.txt";
    std::string receiver = "xfront inp inn ep en front\n";
    std::string head = front_end_deck("jaspra front end", "/nonexistent", receiver);
    std::string deck = front_end_transient("jaspra front end", "/nonexistent", receiver, transient);
    CHECK(head == "jaspra front end\n" + lane_surroundings(Surroundings{fs::path("/nonexistent"), false, false}) +
                      "\n* receiver front end\n" + receiver);
    CHECK(deck == head + "\n* solver\n.options klu\n.tran 2p 2.6e-08 0 10p\n.control\nset num_threads=1\nrun\n" +
                      "let eye = v(ep) - v(en)\nset wr_singlescale\nset wr_vecnames\n" +
                      "wrdata /runs/calibration/eye.txt eye\n.endc\n.end\n");

    transient.stop_s = 0;
    CHECK_THROWS(front_end_transient("jaspra front end", "/nonexistent", "", transient));
    transient.stop_s = std::nan("");
    CHECK_THROWS(front_end_transient("jaspra front end", "/nonexistent", "", transient));
    transient.stop_s = 26e-9;
    transient.eye_table.clear();
    CHECK_THROWS(front_end_transient("jaspra front end", "/nonexistent", "", transient));
}

TEST(decks_window_past_end_found) {
    CHECK(window_past_end("vav = 5e-01 from=  5.0e-09 to=  8.0e-09\n", 10e-9).empty());
    CHECK(!window_past_end("vav = 5e-01 from=  5.0e-09 to=  1.0e-08\n", 10e-9).empty());
    CHECK(!window_past_end("ok = 1\nvav = 0 from=  1.2e-08 to=  1.0e-08\n", 0).empty());
    CHECK(window_past_end("vmx = 0 at= 0\n", 10e-9).empty());
}

TEST(decks_runner_deletes_and_checks_outputs) {
    FakeRoot root;
    fs::path folder = root.path / "run";
    DeckRun run{root.path, "typical", folder, {"eye.txt"}, 10e-9};

    auto figures = run_deck(root.deck("eye.txt", 0, "x = 2\n"), run);
    CHECK(figures.at("x") == 2);

    // an old output from an earlier run must not be read again
    std::string error = error_of([&] { run_deck(root.deck("", 0, "x = 2\n"), run); });
    CHECK(contains(error, "did not write eye.txt"));
    CHECK(!fs::exists(folder / "eye.txt"));

    error = error_of([&] { run_deck(root.deck("eye.txt", 1, "x = 2\n"), run); });
    CHECK(contains(error, "simulation failed"));
    error = error_of([&] { run_deck(root.deck("eye.txt", 0, "/x/eye.txt: No such file or directory\n"), run); });
    CHECK(contains(error, "could not write"));
    error = error_of([&] { run_deck(root.deck("eye.txt", 0, "v = 0 from= 1.2e-08 to= 1e-08\n"), run); });
    CHECK(contains(error, "window"));
    error = error_of([&] { run_deck(root.deck("eye.txt", 0, "error: bad node\n"), run); });
    CHECK(contains(error, "bad node"));
    CHECK_THROWS(run_deck(root.path / "missing.sp", run));
}
