// Lane bench: block benches, stand-in codes, the transistor lane and its comparison
#include <sys/resource.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "compare.hpp"
#include "decks.hpp"
#include "eye.hpp"
#include "interpolator.hpp"
#include "lane.hpp"
#include "pam4.hpp"
#include "prbs.hpp"
#include "pwl.hpp"
#include "spice.hpp"
#include "waveform.hpp"

namespace fs = std::filesystem;
using namespace jaspra;

namespace {

constexpr double ui = 500e-12;
constexpr double clock_period = 2 * ui;
constexpr double bit_rate = 2 / ui;
constexpr double lead_in = 10e-9;
constexpr int compare_count = 127;
constexpr int pi_codes = 64;
constexpr int dac_codes = 32;

// The bench phases are the interpolator bench's: ck0 crosses vdd/2 rising at
// 125 ps and every nanosecond after.
constexpr double ck0_first_edge = 125e-12;

struct Setup {
    fs::path root;
    fs::path dir;
    std::string corner;
    double vdd = 1.8;
    int symbols = 200;
};

struct Codes {
    int pi = 0;
    int dac = 0;
    double sample_delay = 0;   // pulse peak after the start of its symbol
    double outer_level = 0;    // volts at the eye nodes
    double phase_error = 0;    // chosen sampling instant minus the pulse peak
    double threshold = 0;      // volts between vtp and vtn at the chosen code
};

std::string two_digits(int value) {
    char text[8];
    std::snprintf(text, sizeof text, "%02d", value);
    return text;
}

double child_cpu_seconds() {
    rusage usage{};
    getrusage(RUSAGE_CHILDREN, &usage);
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec +
           1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

std::map<std::string, double> run_bench(const Setup& setup, const fs::path& deck, const std::string& name,
                                        const std::vector<std::string>& outputs = {}, double stop = 0) {
    return run_deck(deck, DeckRun{setup.root, setup.corner, setup.dir / name, outputs, stop});
}

// Channel, pads, afe and the slicer load with clocks stopped; returns the
// eye-node differential
Waveform run_front_end(const Setup& setup, const std::string& name, const std::string& title,
                       const std::vector<int>& victim, bool aggressors_run, bool cal_en, double stop) {
    fs::path folder = setup.dir / name;
    fs::create_directories(folder);
    write_text(folder / "tx.spice",
               transmitters(victim, aggressors_run ? Aggressors::running : Aggressors::quiet, 0));

    std::ostringstream deck;
    deck << title << "\n"
         << lane_surroundings(Surroundings{setup.root, false, false}) << "\n* receiver front end\n"
         << front_end(cal_en, chip_rails) << "\n.tran 2p " << stop << "\n"
         << ".control\nset num_threads=1\nrun\n"
         << "let eye = v(ep) - v(en)\n"
         << "set wr_singlescale\nset wr_vecnames\n"
         << "wrdata " << (folder / "eye.txt").string() << " eye\n"
         << ".endc\n.end\n";
    write_text(folder / (name + ".sp"), deck.str());
    run_bench(setup, folder / (name + ".sp"), name, {"eye.txt"}, stop);
    return read_wrdata((folder / "eye.txt").string());
}

// Step response at the eye nodes; the pulse peak gives the outer level and
// the sampling delay
void measure_pulse(const Setup& setup, Codes& codes) {
    Waveform step = run_front_end(setup, "pulse", "jaspra eye-node step response", std::vector<int>(24, 3), false,
                                  false, lead_in + 8e-9);
    PulsePeak peak = pulse_peak(step, "eye", lead_in, ui, 6e-9);
    codes.outer_level = peak.height;
    codes.sample_delay = peak.delay;
}

// Interpolator code whose ck0 edge lands on the pulse peak of even symbols
void choose_pi_code(const Setup& setup, Codes& codes) {
    auto figures = run_bench(setup, setup.root / "benches/pi.sp", "pi");
    std::vector<double> delays;
    for (int code = 0; code < pi_codes; ++code) delays.push_back(figure(figures, "pi_delay_ps_" + two_digits(code)) * 1e-12);
    PhaseChoice choice = nearest_phase_code(delays, ck0_first_edge, lead_in + codes.sample_delay, clock_period);
    codes.pi = choice.code;
    codes.phase_error = choice.error;
}

// DAC code nearest two thirds of the outer level
void choose_dac_code(const Setup& setup, Codes& codes) {
    auto figures = run_bench(setup, setup.root / "benches/dac.sp", "dac");
    std::vector<double> thresholds;
    for (int code = 0; code < dac_codes; ++code) thresholds.push_back(figure(figures, "dac_v_code_" + two_digits(code)) * 1e-3);
    codes.dac = nearest_code(thresholds, 2.0 / 3.0 * codes.outer_level);
    codes.threshold = thresholds[codes.dac];
}

// cal_en asserted while the victim and both aggressors transmit: the eye
// nodes must carry no data (design review, finding R5)
double calibration_leak(const Setup& setup) {
    Waveform wave = run_front_end(setup, "calibration", "jaspra eye nodes with cal_en asserted", victim_levels(40),
                                  true, true, lead_in + 20e-9);
    const auto& time = wave.column("time");
    const auto& eye = wave.column("eye");
    double low = 1e9, high = -1e9;
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] < lead_in + 2e-9) continue;
        low = std::min(low, eye[i]);
        high = std::max(high, eye[i]);
    }
    if (high < low) throw std::runtime_error("calibration: no samples after the lead-in");
    return high - low;
}

struct LaneResult {
    Alignment alignment{};
    Eyes eyes{};
    double baseline = 0;
    double energy_per_bit = 0;
    double supply_current = 0;
    double cpu_seconds = 0;
    int bubbles = 0;
    int first_compared = 0;
    int eye_samples = 0;
};

LaneResult run_lane(const Setup& setup, const Codes& codes) {
    fs::path folder = setup.dir / "lane";
    fs::create_directories(folder);
    std::vector<int> sent = victim_levels(setup.symbols);
    write_text(folder / "tx.spice", transmitters(sent, Aggressors::running, 0));
    double stop = lead_in + setup.symbols * ui;

    std::ostringstream deck;
    deck << "jaspra lane, PRBS7 PAM4 with both aggressors\n"
         << lane_surroundings(Surroundings{setup.root, true, true}) << "\n* receiver\n"
         << receiver_instance(ReceiverSettings{interpolator_controls(codes.pi), codes.dac, {}, false, false, false})
         << logic_loads(false) << "\n"
         << "* KLU and a 20 ps ceiling on the step halve the run time, and the 1 Tohm shunts\n"
         << "* let the operating point converge at slow\n"
         << ".options klu rshunt=1e12\n.tran 5p " << stop << " 0 20p\n"
         << ".control\nset num_threads=1\nrun\n"
         << "let eye = v(xrx.ep) - v(xrx.en)\n"
         << "let supply = -i(vsup)\n";
    std::string vectors = "eye supply clk250";
    for (const char* phase : {"0", "90", "180", "270"}) {
        deck << "let ck" << phase << "b = v(xrx.ck" << phase << "b)\n";
        vectors += std::string(" ck") + phase + "b";
    }
    for (int bit = 0; bit < 24; ++bit) vectors += " dout" + std::to_string(bit);
    for (int bit = 0; bit < 8; ++bit) vectors += " eout" + std::to_string(bit);
    deck << "set wr_singlescale\nset wr_vecnames\n"
         << "wrdata " << (folder / "lane.txt").string() << " " << vectors << "\n"
         << ".endc\n.end\n";
    write_text(folder / "lane.sp", deck.str());

    double cpu_before = child_cpu_seconds();
    run_bench(setup, folder / "lane.sp", "lane", {"lane.txt"}, stop);
    LaneResult result;
    result.cpu_seconds = child_cpu_seconds() - cpu_before;
    std::printf("lane_cpu_s = %.0f\n", result.cpu_seconds);
    std::fflush(stdout);

    Waveform wave = read_wrdata((folder / "lane.txt").string());
    double half = setup.vdd / 2;
    result.baseline = mean(wave, "eye", 2e-9, lead_in);

    Words words = read_words(wave, half, lead_in - 4e-9);
    std::vector<int> received = words.levels;
    result.bubbles = words.bubbles;
    if (received.size() > sent.size()) received.resize(sent.size());
    int max_shift = std::min(static_cast<int>(received.size()) - compare_count, 64);
    if (max_shift < 1) throw std::runtime_error("lane: only " + std::to_string(received.size()) + " symbols received");

    // the last compare_count received symbols against sent[i - shift]
    result.alignment = align_and_count(received, sent, compare_count, max_shift);
    result.first_compared = static_cast<int>(received.size()) - compare_count - result.alignment.shift;
    double window_start = lead_in + result.first_compared * ui;
    double window_stop = window_start + compare_count * ui;

    // eyes at the data slicers' own clock edges
    std::vector<double> samples;
    std::vector<int> levels;
    for (const char* clock : {"ck0b", "ck180b"}) {
        for (double edge : rising_edges(wave, clock, half, window_start, wave.column("time").back())) {
            long symbol = std::lround((edge - lead_in - codes.sample_delay) / ui);
            if (symbol < result.first_compared || symbol >= result.first_compared + compare_count) continue;
            samples.push_back(value_at(wave, "eye", edge));
            levels.push_back(sent[symbol]);
        }
    }
    result.eyes = vertical_eyes(samples, levels);

    // folded eye for the plot, two UI wide, ck0 sampling instant at zero
    std::ofstream fold(folder / "eye_fold.txt");
    fold << "phase_ps eye_mv\n";
    double reference = crossing_time(wave, "ck0b", half, true, window_start);
    const auto& time = wave.column("time");
    const auto& eye = wave.column("eye");
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] < window_start || time[i] > window_stop) continue;
        double phase = std::fmod(time[i] - reference + 9 * clock_period + ui, clock_period) - ui;
        fold << phase * 1e12 << " " << eye[i] * 1e3 << "\n";
    }
    if (!fold) throw std::runtime_error("lane: cannot write the folded eye");
    result.eye_samples = static_cast<int>(samples.size());

    result.supply_current = mean(wave, "supply", window_start, window_stop);
    result.energy_per_bit = setup.vdd * result.supply_current / bit_rate;
    return result;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        std::string mode = argc > 1 ? argv[1] : "";
        if (mode != "lane") throw std::runtime_error("usage: rxbench lane [--corner NAME] [--dir FOLDER]");

        Setup setup;
        setup.root = fs::current_path();
        const char* corner = std::getenv("SIGNOFF_CORNER");
        const char* dir = std::getenv("SIGNOFF_DIR");
        const char* vdd = std::getenv("SIGNOFF_VDD");
        setup.corner = corner ? corner : "typical";
        setup.dir = dir ? dir : "build/lane/typical";
        if (vdd) setup.vdd = std::stod(vdd);
        for (int i = 2; i + 1 < argc; i += 2) {
            std::string option = argv[i];
            if (option == "--corner") setup.corner = argv[i + 1];
            else if (option == "--dir") setup.dir = argv[i + 1];
            else if (option == "--symbols") setup.symbols = std::stoi(argv[i + 1]);
            else throw std::runtime_error("unknown option " + option);
        }
        if (!corner && !vdd) {
            std::map<std::string, double> supply = {{"typical", 1.8}, {"slow", 1.71}, {"slow_cold", 1.71}, {"fast", 1.89}};
            if (!supply.count(setup.corner)) throw std::runtime_error("unknown corner " + setup.corner);
            setup.vdd = supply[setup.corner];
        }
        setup.dir = fs::absolute(setup.dir);
        fs::create_directories(setup.dir);

        Codes codes;
        measure_pulse(setup, codes);
        choose_pi_code(setup, codes);
        choose_dac_code(setup, codes);
        std::printf("outer_level_mv = %.2f\n", codes.outer_level * 1e3);
        std::printf("pulse_peak_ps = %.1f\n", codes.sample_delay * 1e12);
        std::printf("pi_code = %d\n", codes.pi);
        std::printf("sample_phase_error_ps = %.1f\n", codes.phase_error * 1e12);
        std::printf("dac_code = %d\n", codes.dac);
        std::printf("threshold_mv = %.2f\n", codes.threshold * 1e3);
        std::fflush(stdout);

        std::printf("cal_eye_pp_mv = %.2f\n", calibration_leak(setup) * 1e3);
        std::fflush(stdout);

        LaneResult lane = run_lane(setup, codes);
        std::printf("baseline_mv = %.3f\n", lane.baseline * 1e3);
        std::printf("symbol_errors = %d\n", lane.alignment.errors);
        std::printf("symbols_compared = %d\n", lane.alignment.compared);
        std::printf("alignment_runner_up_errors = %d\n", lane.alignment.runner_up_errors);
        std::printf("alignment_shift = %d\n", lane.alignment.shift);
        std::printf("first_compared_symbol = %d\n", lane.first_compared);
        std::printf("thermometer_bubbles = %d\n", lane.bubbles);
        std::printf("eye_upper_mv = %.2f\n", lane.eyes.upper * 1e3);
        std::printf("eye_middle_mv = %.2f\n", lane.eyes.middle * 1e3);
        std::printf("eye_lower_mv = %.2f\n", lane.eyes.lower * 1e3);
        std::printf("eye_min_mv = %.2f\n", lane.eyes.worst * 1e3);
        std::printf("eye_samples = %d\n", lane.eye_samples);
        std::printf("supply_ma = %.3f\n", lane.supply_current * 1e3);
        std::printf("energy_pj_per_bit = %.3f\n", lane.energy_per_bit * 1e12);

        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "rxbench: %s\n", error.what());
        return 1;
    }
}
