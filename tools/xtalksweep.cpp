// Crosstalk sweep: the model's eye against clocked front-end transients at several aggressor delays
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <future>
#include <mutex>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <unistd.h>

#include "agreement.hpp"
#include "analog.hpp"
#include "blocks.hpp"
#include "decks.hpp"
#include "eye.hpp"
#include "lane.hpp"
#include "numbers.hpp"
#include "tasks.hpp"
#include "waveform.hpp"

namespace fs = std::filesystem;
using namespace jaspra;

namespace {

constexpr double ui = model::ui;
constexpr double lead_in = lane_quiet;
constexpr int minimum_symbols = 127;

// Symbols sent after the last compared one, so that its pre-cursor is data
constexpr int trailing_symbols = 4;

// The transmitters hold their last level after the pattern, so the model
// carries it on for longer than any pulse lasts
constexpr int held_symbols = 40;

// At typical the logic trains its data sample about 13 ps after the balance
// point of the victim pulse with the slicers in reset, and the pulse bench's
// ck0b crosses 30 ps after that point, so the model samples this long before
// the bench's edge (failure note "The model's pulses left out the clocked slicers")
constexpr double default_sample_lead = 17e-12;

// Spread over the UI, with 312.5 and 328.1 ps where the eye at typical is smallest
const std::vector<double> default_delays{0, 62.5e-12, 125e-12, 250e-12, 312.5e-12, 328.125e-12, 375e-12, 437.5e-12};

struct Setup {
    fs::path root;
    fs::path dir;
    std::string corner = "typical";
    std::vector<double> delays = default_delays;
    int symbols = minimum_symbols;
    double sample_lead = default_sample_lead;
};

// Aggressor delays in ps, comma separated, each in [0, 500) and none twice
std::vector<double> parse_delays(const std::string& text) {
    std::vector<double> delays;
    std::istringstream fields(text);
    std::string field;
    while (std::getline(fields, field, ',')) {
        double delay = finite_number(field, "--delays-ps") * 1e-12;
        if (!(delay >= 0 && delay < ui)) throw std::runtime_error("--delays-ps: " + field + " lies outside 0 to 500");
        for (double other : delays)
            if (std::fabs(other - delay) < 1e-15) throw std::runtime_error("--delays-ps: " + field + " is given twice");
        delays.push_back(delay);
    }
    if (delays.empty() || (!text.empty() && text.back() == ','))
        throw std::runtime_error("--delays-ps: no delay, or an empty field");
    return delays;
}

struct Comparison {
    Eyes front_end{}, model{};
    double error_pct = 0;
    double rms = 0;
    double worst = 0;
    double baseline = 0;
};

// Eye-node samples of one transient at the model's instants (victim symbol
// k sampled at lead_in + k UI + phase) against the model on the same
// symbols. The transient's lead-in level is taken off each sample.
Comparison compare(const Waveform& wave, const model::Lane& lane, const std::vector<int>& victim, int count,
                   double phase, const std::string& samples_file = "") {
    if (count < 1 || count > static_cast<int>(victim.size()))
        throw std::runtime_error("compare: " + std::to_string(count) + " symbols of " + std::to_string(victim.size()));
    const auto& time = wave.column("time");
    double last = lead_in + (count - 1) * ui + phase;
    if (!(time.back() >= last)) throw std::runtime_error("compare: the transient ends before the last sample");

    Comparison result;
    result.baseline = lead_in_baseline(wave, "eye", lead_in);
    std::vector<double> measured, predicted;
    std::vector<int> levels(victim.begin(), victim.begin() + count);
    std::ofstream table;
    if (!samples_file.empty()) {
        table.open(samples_file);
        table << "symbol level front_end_mv model_mv\n";
    }
    double squares = 0;
    for (int k = 0; k < count; ++k) {
        double t = k * ui + phase;
        measured.push_back(value_at(wave, "eye", lead_in + t) - result.baseline);
        predicted.push_back(lane.eye(t));
        double error = predicted.back() - measured.back();
        squares += error * error;
        result.worst = std::max(result.worst, std::fabs(error));
        if (table.is_open()) table << k << " " << levels[k] << " " << measured.back() * 1e3 << " "
                                   << predicted.back() * 1e3 << "\n";
    }
    if (table.is_open() && !table) throw std::runtime_error("compare: cannot write " + samples_file);
    result.rms = std::sqrt(squares / count);
    result.front_end = vertical_eyes(measured, levels);
    result.model = vertical_eyes(predicted, levels);
    // a closed front-end eye gives no percentage, and the table says so
    result.error_pct = result.front_end.worst > 0 ? eye_model_error_pct(result.model.worst, result.front_end.worst)
                                                  : std::nan("");
    return result;
}

model::Lane model_lane(const model::PulseBench& pulses, const std::vector<int>& victim, const std::vector<int>& far,
                       const std::vector<int>& near, bool aggressors, double delay) {
    model::Parameters parameters;
    parameters.victim = pulses.victim;
    parameters.far = pulses.far;
    parameters.near = pulses.near;
    model::Conditions conditions;
    conditions.noise = false;
    conditions.aggressors_on = aggressors;
    conditions.aggressor_delay = delay;
    auto held = [](std::vector<int> levels) {
        levels.insert(levels.end(), held_symbols, levels.back());
        return model::Pattern{levels, false};
    };
    return model::Lane(parameters, conditions, held(victim), held(far), held(near));
}

// The model's smallest worst eye over delays of k UI / 64, on the same
// symbols and instants as the comparison; the first delay met keeps a tie
struct WorstDelay {
    double delay = 0;
    double eye = 0;
};
WorstDelay model_worst_delay(const model::PulseBench& pulses, const std::vector<int>& victim,
                             const std::vector<int>& far, const std::vector<int>& near, int count, double phase) {
    std::vector<int> levels(victim.begin(), victim.begin() + count);
    WorstDelay worst;
    for (int step = 0; step < 64; ++step) {
        double delay = step * ui / 64;
        model::Lane lane = model_lane(pulses, victim, far, near, true, delay);
        std::vector<double> values;
        for (int k = 0; k < count; ++k) values.push_back(lane.eye(k * ui + phase));
        double eye = vertical_eyes(values, levels).worst;
        if (step == 0 || eye < worst.eye) worst = {delay, eye};
    }
    return worst;
}

// Channel, pads, afe and eight slicers clocked as in the pulse bench, ck0b
// at the same phase against the victim's symbols, with the lane's patterns
Waveform run_front_end(const Setup& setup, const model::PulseBench& pulses, const std::string& name,
                       const std::vector<int>& victim, bool aggressors, double delay, double stop, double* seconds) {
    fs::path folder = setup.dir / name;
    fs::create_directories(folder);
    write_text(folder / "tx.spice",
               transmitters(victim, aggressors ? Aggressors::running : Aggressors::quiet, delay));

    EyeTransient transient;
    transient.solver = "* solver as in the pulse transient\n.options klu rshunt=1e12\n";
    transient.stop_s = stop;
    transient.eye_table = folder / "eye.txt";
    write_text(folder / (name + ".sp"),
               front_end_transient("jaspra front end, PRBS7 PAM4 with clocked slicers", setup.root,
                                   model::clocked_front_end(lead_in + pulses.clock_edge, pulses.threshold),
                                   transient));
    run_deck(folder / (name + ".sp"), DeckRun{setup.root, setup.corner, folder, {"eye.txt"}, stop}, seconds);
    return read_wrdata((folder / "eye.txt").string());
}

std::string delay_name(double delay) {
    char text[32];
    std::snprintf(text, sizeof text, "delay_%05.1f", delay * 1e12);
    return text;
}

int run_sweep(const Setup& setup) {
    double pulse_seconds = 0;
    model::BlockRun block{setup.root, setup.dir, setup.corner};
    model::PulseBench pulses = model::measure_pulses(block, &pulse_seconds);
    double phase = pulses.clock_edge - setup.sample_lead;
    std::printf("corner = %s\n", setup.corner.c_str());
    std::printf("pulses_cpu_s = %.0f\n", pulse_seconds);
    std::printf("bench_clock_edge_ps = %.1f\n", pulses.clock_edge * 1e12);
    std::printf("sample_phase_ps = %.1f\n", phase * 1e12);
    std::fflush(stdout);

    // the model's pulses beside the transients, for a look at any one of them
    std::ofstream table(setup.dir / "pulses.txt");
    table << "time_ps victim_mv far_mv near_mv\n";
    for (std::size_t i = 0; i < pulses.victim.volts.size(); ++i) {
        double t = i * pulses.victim.step;
        table << t * 1e12 << " " << pulses.victim.at(t) * 1e3 << " " << pulses.far.at(t) * 1e3 << " "
              << pulses.near.at(t) * 1e3 << "\n";
    }
    table.close();
    if (!table) throw std::runtime_error("cannot write the pulse table");

    int sent = setup.symbols + trailing_symbols;
    std::vector<int> victim = victim_levels(sent);
    std::vector<int> far = far_aggressor_levels(sent);
    std::vector<int> near = near_aggressor_levels(sent);
    double stop = lead_in + (setup.symbols + 1) * ui + phase;

    WorstDelay worst = model_worst_delay(pulses, victim, far, near, setup.symbols, phase);
    std::printf("model_worst_delay_ps = %.1f\n", worst.delay * 1e12);
    std::printf("model_worst_eye_mv = %.2f\n", worst.eye * 1e3);
    std::fflush(stdout);

    // the quiet run first, then every delay, two ngspice runs at a time
    struct Job {
        std::string name;
        bool aggressors;
        double delay;
        Comparison result;
        double seconds = 0;
    };
    std::vector<Job> jobs{{"quiet", false, 0, {}, 0}};
    for (double delay : setup.delays) jobs.push_back({delay_name(delay), true, delay, {}, 0});

    // a failed run stops the other thread at its next job
    std::mutex next_lock;
    std::size_t next = 0;
    bool failed = false;
    auto worker = [&] {
        while (true) {
            std::size_t i;
            {
                std::lock_guard<std::mutex> guard(next_lock);
                if (failed || next == jobs.size()) return;
                i = next++;
            }
            Job& job = jobs[i];
            try {
                Waveform wave =
                    run_front_end(setup, pulses, job.name, victim, job.aggressors, job.delay, stop, &job.seconds);
                model::Lane lane = model_lane(pulses, victim, far, near, job.aggressors, job.delay);
                std::string samples = (setup.dir / job.name / "samples.txt").string();
                job.result = compare(wave, lane, victim, setup.symbols, phase, samples);
            } catch (...) {
                std::lock_guard<std::mutex> guard(next_lock);
                failed = true;
                throw;
            }
        }
    };
    std::vector<std::future<void>> workers;
    for (int w = 0; w < 2; ++w) workers.push_back(std::async(std::launch::async, worker));
    wait_for_all(workers);

    std::printf("\n%-10s %16s %12s %10s %12s %12s %8s\n", "delay_ps", "front_end_eye_mv", "model_eye_mv", "error_pct",
                "rms_diff_mv", "max_diff_mv", "cpu_s");
    double worst_error = 0;
    for (const Job& job : jobs) {
        char delay[16] = "quiet";
        if (job.aggressors) std::snprintf(delay, sizeof delay, "%.1f", job.delay * 1e12);
        std::printf("%-10s %16.2f %12.2f %10.2f %12.2f %12.2f %8.0f\n", delay,
                    job.result.front_end.worst * 1e3, job.result.model.worst * 1e3, job.result.error_pct,
                    job.result.rms * 1e3, job.result.worst * 1e3, job.seconds);
        double error = std::isnan(job.result.error_pct) ? INFINITY : job.result.error_pct;
        if (job.aggressors) worst_error = std::max(worst_error, error);
    }
    std::printf("\nworst_error_pct = %.2f\n", worst_error);
    return 0;
}

// Known answers of the sweep's own measurements
int run_check() {
    int failures = 0;
    auto expect = [&](bool ok, const std::string& what) {
        if (!ok) {
            std::fprintf(stderr, "check failed: %s\n", what.c_str());
            ++failures;
        }
    };
    auto throws = [&](auto body, const std::string& what) {
        try {
            body();
        } catch (const std::exception&) {
            return;
        }
        expect(false, what + " did not throw");
    };

    // delay lists
    auto delays = parse_delays("0,62.5,437.5");
    expect(delays.size() == 3 && std::fabs(delays[1] - 62.5e-12) < 1e-18, "three delays read back");
    throws([] { parse_delays(""); }, "an empty delay list");
    throws([] { parse_delays("0,,125"); }, "an empty delay field");
    throws([] { parse_delays("0,125,"); }, "a trailing comma");
    throws([] { parse_delays("12x"); }, "a garbled delay");
    throws([] { parse_delays("500"); }, "a delay of one UI");
    throws([] { parse_delays("-1"); }, "a negative delay");
    throws([] { parse_delays("125,125"); }, "a delay given twice");

    // A rectangular victim pulse of 300 mV and one UI, with a 20 % post-cursor,
    // and a far-end aggressor pulse of +30 mV for one UI. Sampled mid-symbol,
    // the worst eye is 200 mV less 2 x 0.2 x 300 mV of post-cursor spread and
    // 2 x 30 mV of aggressor spread: 200 - 120 - 60 = 20 mV.
    model::PulseBench pulses;
    pulses.victim.step = ui / 8;
    for (int i = 0; i <= 24; ++i) pulses.victim.volts.push_back(i < 8 ? 0.3 : i < 16 ? 0.06 : 0);
    pulses.far.step = ui / 8;
    for (int i = 0; i <= 16; ++i) pulses.far.volts.push_back(i < 8 ? 0.03 : 0);
    std::vector<int> victim = victim_levels(minimum_symbols);
    std::vector<int> far = far_aggressor_levels(minimum_symbols);
    std::vector<int> near = near_aggressor_levels(minimum_symbols);
    double phase = ui / 2;

    auto transient = [&](const model::Lane& lane, double scale, double offset, double shift) {
        Waveform wave;
        wave.names = {"time", "eye"};
        wave.columns.resize(2);
        for (double t = 0; t < lead_in + (minimum_symbols + 2) * ui; t += ui / 16) {
            wave.columns[0].push_back(t);
            wave.columns[1].push_back(offset + (t < lead_in ? 0 : scale * lane.eye(t - lead_in - shift)));
        }
        return wave;
    };
    model::Lane lane = model_lane(pulses, victim, far, near, true, 0);

    Comparison same = compare(transient(lane, 1, 5e-3, 0), lane, victim, minimum_symbols, phase);
    expect(std::fabs(same.front_end.worst - 20e-3) < 1e-6, "worst eye of the known pulse is 20 mV, got " +
                                                              std::to_string(same.front_end.worst * 1e3));
    expect(std::fabs(same.model.worst - 20e-3) < 1e-6, "model eye of the known pulse is 20 mV");
    expect(same.error_pct < 1e-3 && same.rms < 1e-6, "a transient equal to the model agrees");
    expect(std::fabs(same.baseline - 5e-3) < 1e-9, "the lead-in baseline of 5 mV is taken off");

    // twice the eye in the transient: model 50 % off, and the other way 100 %
    Comparison twice = compare(transient(lane, 2, 0, 0), lane, victim, minimum_symbols, phase);
    expect(std::fabs(twice.front_end.worst - 40e-3) < 1e-6 && std::fabs(twice.error_pct - 50) < 1e-3,
           "a transient of twice the model gives 50 %");
    model::PulseBench halved = pulses;
    for (double& v : halved.victim.volts) v *= 2;
    for (double& v : halved.far.volts) v *= 2;
    Comparison half = compare(transient(lane, 1, 0, 0), model_lane(halved, victim, far, near, true, 0), victim,
                              minimum_symbols, phase);
    expect(std::fabs(half.error_pct - 100) < 1e-3, "a model of twice the transient gives 100 %");

    // aggressors off in the model: their 30 mV shows as the worst difference
    Comparison quiet = compare(transient(lane, 1, 0, 0), model_lane(pulses, victim, far, near, false, 0), victim,
                               minimum_symbols, phase);
    expect(std::fabs(quiet.worst - 30e-3) < 1e-6, "a missing aggressor differs by its 30 mV pulse");
    expect(std::fabs(quiet.model.worst - 80e-3) < 1e-6, "the quiet model eye is 80 mV");
    double squares = 0;
    for (int k = 0; k < minimum_symbols; ++k) squares += far[k] * far[k];
    double rms = 0.03 / 3 * std::sqrt(squares / minimum_symbols);
    expect(std::fabs(quiet.rms - rms) < 1e-9, "the rms difference is that of the aggressor, " +
                                                 std::to_string(rms * 1e3) + " mV");

    // a transient one UI late is sampled on the wrong symbols and the eye closes
    Comparison late = compare(transient(lane, 1, 0, ui), lane, victim, minimum_symbols, phase);
    expect(late.front_end.worst < 0 && late.worst > 0.1 && std::isnan(late.error_pct),
           "a transient one UI late closes its eye and gives no percentage");
    throws([&] { compare(transient(lane, 1, 0, 0), lane, victim, minimum_symbols, 6 * ui); },
           "a transient too short for the last sample");

    // Narrow triangles on both aggressors, peaking 1187.5 and 1437.5 ps after
    // launch, one 30 mV and the other 20 mV high: the worst delay puts the
    // higher one on the instants, 62.5 ps for the far one and 312.5 ps for
    // the near one, and takes 2 x 30 mV from the 80 mV quiet eye.
    auto triangle = [](double peak, double at) {
        model::Pulse pulse;
        pulse.step = ui / 8;
        int centre = static_cast<int>(std::lround(at / pulse.step));
        for (int i = 0; i <= centre + 4; ++i)
            pulse.volts.push_back(std::abs(i - centre) < 2 ? peak * (1 - std::abs(i - centre) / 2.0) : 0.0);
        return pulse;
    };
    model::PulseBench crossing = pulses;
    crossing.far = triangle(0.03, 1187.5e-12);
    crossing.near = triangle(0.02, 1437.5e-12);
    WorstDelay far_worst = model_worst_delay(crossing, victim, far, near, minimum_symbols, phase);
    expect(std::fabs(far_worst.delay - 62.5e-12) < 1e-15 && std::fabs(far_worst.eye - 20e-3) < 1e-6,
           "the far aggressor's peak sets the worst delay at 62.5 ps");
    for (double& v : crossing.far.volts) v *= 2.0 / 3;
    for (double& v : crossing.near.volts) v *= 1.5;
    WorstDelay near_worst = model_worst_delay(crossing, victim, far, near, minimum_symbols, phase);
    expect(std::fabs(near_worst.delay - 312.5e-12) < 1e-15 && std::fabs(near_worst.eye - 20e-3) < 1e-6,
           "the near aggressor's peak sets the worst delay at 312.5 ps");

    // a missing and a garbled transient table
    fs::path folder = fs::temp_directory_path() / ("xtalksweep_check_" + std::to_string(::getpid()));
    fs::create_directories(folder);
    throws([&] { read_wrdata((folder / "missing.txt").string()); }, "a missing transient table");
    write_text(folder / "garbled.txt", "time eye\n1e-12 0.1\n2e-12 nonsense\n");
    throws([&] { read_wrdata((folder / "garbled.txt").string()); }, "a garbled transient table");
    write_text(folder / "other.txt", "time other\n1e-12 0.1\n2e-12 0.2\n");
    throws([&] { compare(read_wrdata((folder / "other.txt").string()), lane, victim, 1, 0); },
           "a table without the eye column");
    fs::remove_all(folder);

    std::printf("xtalksweep check: %s\n", failures ? "FAILED" : "passed");
    return failures ? 1 : 0;
}

const char* usage =
    "usage: xtalksweep run [--corner NAME] [--dir FOLDER] [--delays-ps T1,T2,...] [--symbols N] [--sample-lead-ps T]\n"
    "       xtalksweep check";

Setup parse_setup(int argc, char** argv) {
    Setup setup;
    setup.root = fs::current_path();
    std::optional<fs::path> dir;
    for (int i = 2; i < argc; i += 2) {
        std::string option = argv[i];
        if (i + 1 >= argc) throw std::runtime_error(option + " needs a value\n" + usage);
        std::string value = argv[i + 1];
        if (option == "--corner") setup.corner = value;
        else if (option == "--dir") dir = value;
        else if (option == "--delays-ps") setup.delays = parse_delays(value);
        else if (option == "--symbols") setup.symbols = whole_number(value, option);
        else if (option == "--sample-lead-ps") setup.sample_lead = finite_number(value, option) * 1e-12;
        else throw std::runtime_error("unknown option " + option + "\n" + usage);
    }
    if (setup.symbols < minimum_symbols)
        throw std::runtime_error("--symbols must be at least " + std::to_string(minimum_symbols));
    if (!(setup.sample_lead >= 0 && setup.sample_lead < ui / 2))
        throw std::runtime_error("--sample-lead-ps must lie in 0 to below 250");
    if (!fs::exists(setup.root / "benches/corners" / (setup.corner + ".spice")))
        throw std::runtime_error("unknown corner " + setup.corner);
    setup.dir = fs::absolute(dir.value_or(fs::path("build/xtalk") / setup.corner));
    fs::create_directories(setup.dir);
    return setup;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        std::string mode = argc > 1 ? argv[1] : "";
        if (mode == "check") return run_check();
        if (mode != "run") throw std::runtime_error(usage);
        return run_sweep(parse_setup(argc, argv));
    } catch (const std::exception& error) {
        std::fprintf(stderr, "xtalksweep: %s\n", error.what());
        return 1;
    }
}
