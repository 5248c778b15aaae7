// Benches model and lane: the model, then the transistor lane at the codes the logic trains on it
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "agreement.hpp"
#include "alignment.hpp"
#include "ami_run.hpp"
#include "bench.hpp"
#include "blocks.hpp"
#include "compare.hpp"
#include "corner_data.hpp"
#include "cpu_time.hpp"
#include "decks.hpp"
#include "numbers.hpp"
#include "eye.hpp"
#include "interpolator.hpp"
#include "lane.hpp"
#include "phase_scan.hpp"
#include "waveform.hpp"

namespace fs = std::filesystem;
using namespace jaspra;

namespace {

constexpr double ui = 500e-12;
constexpr double clock_period = 2 * ui;
constexpr double bit_rate = 2 / ui;
constexpr double lead_in = lane_lead_in;  // the lane's symbol 0, after the quiet part and the run-in
constexpr int minimum_compared = 127;

// Sampling to demultiplexer output, plus one word and two symbols of margin
constexpr int latency_symbols = 30 + 8 + 2;
constexpr int pi_codes = 64;
constexpr int dac_codes = 32;

// The worst aggressor alignment depends on the code and the code on the
// delay it trained at, so we train again until the alignment repeats
constexpr int training_rounds = 4;

const char* slicer_names[8] = {"u0", "m0", "l0", "u180", "m180", "l180", "e90", "e270"};

struct Setup {
    std::string mode;
    fs::path root;
    fs::path dir;
    std::string corner;
    int symbols = minimum_compared;
    std::optional<double> aggressor_delay;
    std::optional<int> far_offset;
    std::optional<int> near_offset;
    std::optional<int> pi_code;
    std::optional<int> dac_code;
    std::optional<std::array<int, 8>> trims;
};

struct Codes {
    int pi = 0;
    int dac = 0;
    std::array<int, 8> trims{};  // signed trim codes
    double aggressor_delay = 0;
    int far_offset = 0;          // aggressor symbols sent with the victim's first
    int near_offset = 0;
    double search_eye = 0;       // model's worst eye over every alignment searched
    double sample_delay = 0;     // victim pulse peak after the start of its symbol
    double threshold = 0;        // volts between vtp and vtn at the DAC code
    std::array<double, 4> clock_edges{};  // model's rising edge of each slice clock in the first period
};

const char* clock_names[4] = {"ck0b", "ck90b", "ck180b", "ck270b"};

void print(const std::string& name, double value, const char* format = "%.3f") {
    std::printf("%s = ", name.c_str());
    std::printf(format, value);
    std::printf("\n");
    std::fflush(stdout);
}

std::map<std::string, double> run_bench(const Setup& setup, const fs::path& deck, const std::string& name,
                                        const std::vector<std::string>& outputs = {}, double stop = 0) {
    return run_deck(deck, DeckRun{setup.root, setup.corner, setup.dir / name, outputs, stop});
}

// Channel, pads, afe and the slicer load with clocks stopped; returns the
// eye-node differential
Waveform run_front_end(const Setup& setup, const std::string& name, const std::string& title,
                       const std::vector<int>& victim, bool aggressors_run, bool cal_en, double stop,
                       const Codes& codes) {
    fs::path folder = setup.dir / name;
    fs::create_directories(folder);
    write_text(folder / "tx.spice", transmitters(victim, aggressors_run ? Aggressors::running : Aggressors::quiet,
                                                 codes.aggressor_delay, lane_quiet, codes.far_offset,
                                                 codes.near_offset));

    EyeTransient transient;
    transient.solver = "* a 10 ps ceiling keeps this deck near one CPU-minute, and KLU stops on its first step here\n";
    transient.step = "2p";
    transient.stop_s = stop;
    transient.eye_table = folder / "eye.txt";
    write_text(folder / (name + ".sp"),
               front_end_transient(title, setup.root, front_end(cal_en, chip_rails), transient));
    run_bench(setup, folder / (name + ".sp"), name, {"eye.txt"}, stop);
    return read_wrdata((folder / "eye.txt").string());
}

// The schematic lane has no mismatch and no CTLE pair offset, so the model
// of this lane leaves out the model bench's stated draw of both. Trims
// trained against that draw would put offsets of up to 19 mV into slicers
// that do not have them.
model::Parameters lane_parameters(const Setup& setup) {
    model::Assumptions assumptions;
    assumptions.mismatch.fill(0);
    assumptions.ctle_offset = 0;
    model::BlockTimes times;
    model::BlockRun block{setup.root, setup.dir, setup.corner};
    block.views = true;
    model::Parameters parameters = model::measure_parameters(block, assumptions, &times);
    print("block_cpu_s", times.total(), "%.0f");
    print("slicer_cpu_s", times.slicer, "%.0f");
    print("dac_cpu_s", times.dac, "%.0f");
    print("pi_cpu_s", times.pi, "%.0f");
    print("clock_load_cpu_s", times.clock_load, "%.0f");
    print("pulses_cpu_s", times.pulses, "%.0f");
    print("noise_cpu_s", times.noise, "%.0f");
    print("threshold_cpu_s", times.threshold, "%.0f");
    return parameters;
}

// Codes from the logic on the model, and the aggressor alignment (delay
// and both pattern offsets) that leaves the smallest model eye on the lane's
// symbols at the lane's code
Codes choose_codes(const Setup& setup, const model::Parameters& parameters) {
    std::vector<int> victim = victim_levels(setup.symbols);
    std::vector<int> far_period = far_aggressor_levels(far_aggressor_period);
    std::vector<int> near_period = near_aggressor_levels(near_aggressor_period);
    model::RunIn run_in = model::lane_run_in(parameters);
    bool need_training = !(setup.pi_code && setup.dac_code && setup.trims);

    Codes codes;
    codes.aggressor_delay = setup.aggressor_delay.value_or(0);
    codes.far_offset = setup.far_offset.value_or(0);
    codes.near_offset = setup.near_offset.value_or(0);
    double training = 0, searching = 0, lock_time = 0;
    int round = 0, lock_losses = 0;
    long long windows = 0;
    while (true) {
        ++round;
        double start = own_cpu_seconds();
        if (need_training) {
            model::TrainedCodes trained = model::train(parameters, codes.aggressor_delay);
            codes.pi = trained.pi_code;
            codes.dac = trained.dac_code;
            std::copy(trained.trims.begin(), trained.trims.end(), codes.trims.begin());
            lock_time = trained.lock_time;
            lock_losses = trained.lock_losses;
        }
        if (setup.pi_code) codes.pi = *setup.pi_code;
        if (setup.dac_code) codes.dac = *setup.dac_code;
        if (setup.trims) codes.trims = *setup.trims;
        training += own_cpu_seconds() - start;
        if (setup.aggressor_delay) break;

        start = own_cpu_seconds();
        model::AlignmentSearch search =
            model::search_alignment(parameters, codes.pi, victim, far_period, near_period, 64, run_in);
        searching += own_cpu_seconds() - start;
        windows += search.windows;
        bool repeated = std::fabs(search.delay - codes.aggressor_delay) < 1e-13 &&
                        search.far_offset == codes.far_offset && search.near_offset == codes.near_offset;
        codes.aggressor_delay = search.delay;
        codes.far_offset = search.far_offset;
        codes.near_offset = search.near_offset;
        codes.search_eye = search.worst_eye;
        if (repeated || !need_training || round == training_rounds) break;
    }
    if (need_training) {
        print("model_lock_time_us", lock_time * 1e6, "%.2f");
        print("model_training_lock_losses", lock_losses, "%.0f");
    }
    print("training_rounds", round, "%.0f");
    print("training_cpu_s", training, "%.1f");
    if (!setup.aggressor_delay) {
        print("alignment_windows", static_cast<double>(windows), "%.0f");
        print("alignment_search_cpu_s", searching, "%.1f");
    }

    const auto& pulse = parameters.victim;
    codes.sample_delay = pulse_peak_time(pulse.volts, pulse.start, pulse.step);
    codes.threshold = parameters.dac_volts.at(codes.dac);
    model::Lane instants(parameters, model::Conditions{}, {}, {}, {});
    instants.set_codes({codes.pi, (codes.pi + 16) % pi_codes, (codes.pi + 32) % pi_codes, (codes.pi + 48) % pi_codes});
    for (int slice = 0; slice < 4; ++slice) codes.clock_edges[slice] = instants.sample_time(0, slice);
    return codes;
}

// cal_en asserted while the victim and both aggressors transmit: the eye
// nodes must carry no data (design review, finding R5)
double calibration_leak(const Setup& setup, const Codes& codes) {
    Waveform wave = run_front_end(setup, "calibration", "jaspra eye nodes with cal_en asserted", victim_levels(40),
                                  true, true, lane_quiet + 20e-9, codes);
    return peak_to_peak(wave, "eye", lane_quiet + 2e-9, wave.column("time").back());
}

// Compared symbols that set each eye: the lowest of the level above and
// the highest of the level below, upper, middle and lower
using Setters = std::array<std::array<long long, 2>, 3>;

template <typename Symbol>
Setters setters_of(const EyeEdges& edges, const std::vector<Symbol>& symbols) {
    Setters setters{};
    const EyeEdge* eyes[3] = {&edges.upper, &edges.middle, &edges.lower};
    for (int eye = 0; eye < 3; ++eye)
        setters[eye] = {static_cast<long long>(symbols.at(eyes[eye]->above)),
                        static_cast<long long>(symbols.at(eyes[eye]->below))};
    return setters;
}

void print_setters(const std::string& prefix, const Setters& setters) {
    const char* eyes[3] = {"upper", "middle", "lower"};
    for (int eye = 0; eye < 3; ++eye) {
        print(prefix + eyes[eye] + "_symbol_above", static_cast<double>(setters[eye][0]), "%.0f");
        print(prefix + eyes[eye] + "_symbol_below", static_cast<double>(setters[eye][1]), "%.0f");
    }
}

struct LaneResult {
    Alignment alignment{};
    Eyes eyes{};
    Setters setters{};
    Margins margins{};
    double baseline = 0;
    double energy_per_bit = 0;
    double supply_current = 0;
    double supply_ripple = 0;
    double stop = 0;
    double cpu_seconds = 0;
    int bubbles = 0;
    int eye_samples = 0;
};

LaneResult run_lane(const Setup& setup, const Codes& codes) {
    fs::path folder = setup.dir / "lane";
    fs::create_directories(folder);
    std::vector<int> sent = victim_levels(setup.symbols);
    write_text(folder / "tx.spice", transmitters(sent, Aggressors::running, codes.aggressor_delay, lead_in,
                                                 codes.far_offset, codes.near_offset, Start::run_in));

    LaneResult result;
    result.stop = lead_in + codes.sample_delay + (setup.symbols + latency_symbols) * ui;

    ReceiverSettings receiver;
    receiver.interpolator = interpolator_controls(codes.pi);
    receiver.dac_code = codes.dac;
    for (int slicer = 0; slicer < 8; ++slicer) receiver.trims[slicer] = trim_port_value(codes.trims[slicer]);

    std::ostringstream deck;
    deck << "jaspra lane, PRBS7 PAM4 with both aggressors\n"
         << lane_surroundings(Surroundings{setup.root, true, true}) << "\n* receiver\n"
         << receiver_instance(receiver) << logic_loads(receiver.cm_ok_port) << settled_thresholds(lead_in) << "\n"
         << "* KLU and a 20 ps ceiling on the step halve the run time, and the 1 Tohm shunts\n"
         << "* let the operating point converge at slow\n"
         << ".options klu rshunt=1e12\n.tran 5p " << result.stop << " 0 20p\n";

    // Only the vectors read below are saved. Saving every node held 1.3 GB
    // more and cost about 35 CPU-seconds, for the same waveforms.
    deck << ".save v(xrx.ep) v(xrx.en) v(vpwr_rx) v(vgnd_rx) i(vsense_rx) i(vref) v(clk250)\n.save";
    for (const char* phase : {"0", "90", "180", "270"}) deck << " v(xrx.ck" << phase << "b) i(vck" << phase << ")";
    for (int bit = 0; bit < 24; ++bit) deck << (bit % 12 ? "" : "\n.save") << " v(dout" << bit << ")";
    deck << "\n.control\nset num_threads=1\nrun\n"
         << "let eye = v(xrx.ep) - v(xrx.en)\n"
         << "let rail = v(vpwr_rx) - v(vgnd_rx)\n"
         << "let isupply = i(vsense_rx)\n"
         << "let iref_in = -i(vref)\n";
    std::string vectors = "eye rail isupply iref_in clk250";
    for (const char* phase : {"0", "90", "180", "270"}) {
        deck << "let ck" << phase << "b = v(xrx.ck" << phase << "b)\n"
             << "let ick" << phase << " = -i(vck" << phase << ")\n";
        vectors += std::string(" ck") + phase + "b ick" + phase;
    }
    for (int bit = 0; bit < 24; ++bit) vectors += " dout" + std::to_string(bit);
    deck << "set wr_singlescale\nset wr_vecnames\n"
         << "wrdata " << (folder / "lane.txt").string() << " " << vectors << "\n"
         << ".endc\n.end\n";
    write_text(folder / "lane.sp", deck.str());

    double cpu_before = child_cpu_seconds();
    run_bench(setup, folder / "lane.sp", "lane", {"lane.txt"}, result.stop);
    result.cpu_seconds = child_cpu_seconds() - cpu_before;
    print("lane_cpu_s", result.cpu_seconds, "%.0f");

    Waveform wave = read_wrdata((folder / "lane.txt").string());
    double half = mean(wave, "rail", 2e-9, lead_in) / 2;
    result.baseline = lead_in_baseline(wave, "eye", lane_quiet);

    // every sent symbol must have left the demultiplexer before the stop
    Words words = read_words(wave, half, lane_settling);
    result.alignment = align_every_symbol(words.levels, sent);
    for (std::size_t k = 0; k < sent.size(); ++k)
        if (words.levels[k + result.alignment.shift] == 0) ++result.bubbles;
    print("lane_stop_ns", result.stop * 1e9, "%.2f");
    print("run_in_victim_symbols", victim_run_in, "%.0f");
    print("run_in_aggressor_symbols", aggressor_run_in, "%.0f");
    print("first_compared_ns", lead_in * 1e9, "%.2f");
    print("baseline_mv", result.baseline * 1e3);
    print("symbol_errors", result.alignment.errors, "%.0f");
    print("symbols_compared", result.alignment.compared, "%.0f");
    print("alignment_runner_up_errors", result.alignment.runner_up_errors, "%.0f");
    print("alignment_shift", result.alignment.shift, "%.0f");
    print("thermometer_bubbles", result.bubbles, "%.0f");

    // window of the compared symbols' pulse peaks
    double window_start = lead_in + codes.sample_delay - ui / 2;
    double window_stop = window_start + setup.symbols * ui;

    // slice clocks against the instants the model samples at, ahead of the
    // eye, which fails outright when a clock is far off
    for (int slice = 0; slice < 4; ++slice) {
        auto edges = rising_edges(wave, clock_names[slice], half, window_start, window_stop);
        double offset = edge_offset(edges, codes.clock_edges[slice], clock_period);
        print(std::string("clock_offset_") + clock_names[slice] + "_ps", offset * 1e12, "%.1f");
    }

    // eye and margins at the data slicers' own clock edges, one sample a symbol
    EyeSamples samples = gather_eye(wave, {"ck0b", "ck180b"}, half, "eye", lead_in, codes.sample_delay, ui, sent);
    result.eyes = vertical_eyes(samples.values, samples.levels);
    result.setters = setters_of(eye_edges(samples.values, samples.levels), samples.symbols);
    result.margins = threshold_margins(samples.values, samples.levels, codes.threshold);
    result.eye_samples = static_cast<int>(samples.values.size());

    // eyes and margins with every sampling instant moved by up to half a UI, in interpolator steps
    std::ofstream scan(folder / "phase_scan.txt");
    write_phase_scan(scan, phase_scan(wave, "eye", samples.instants, samples.levels, codes.threshold,
                                      -16 * clock_period / pi_codes, 16 * clock_period / pi_codes,
                                      clock_period / pi_codes));
    if (!scan) throw std::runtime_error("lane: cannot write the phase scan");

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

    result.supply_current = mean(wave, "isupply", window_start, window_stop);
    result.supply_ripple = peak_to_peak(wave, "rail", window_start, window_stop);
    result.energy_per_bit = energy_per_bit(wave, "rail", "isupply", {"ick0", "ick90", "ick180", "ick270", "iref_in"},
                                           window_start, window_stop, bit_rate);
    return result;
}

// The AMI library run by pyibis-ami on the lane's channel at the pads:
// the lane's symbols at its codes and alignment, the same at aggressor
// offsets (0, 0), and a PRBS7 preamble on which the library trains itself
constexpr int ami_samples_per_ui = 64;
constexpr int ami_training_samples_per_ui = 32;
constexpr std::size_t ami_training_symbols = 96000;  // 48 us
constexpr int ami_tail_symbols = 48;                  // quiet, so the last symbols get sampled
constexpr int ami_dwell_limit = 2;                    // steps from the model's code

struct AmiViews {
    AmiEye lane;
    Eyes zero_offsets{};
    bool locked = false;
    long long lock_cycle = -1;
    int dwell_code = -1;
    int dwell_steps = 0;
    double cpu_seconds = 0;
    std::vector<std::string> faults;  // each keeps row ami_agreement from a figure
};

std::string quoted(const std::string& text) { return "\"" + text + "\""; }

void write_ami_parameters(const fs::path& path, const Setup& setup, const fs::path& corner_file, const Codes* codes,
                          const Codes& alignment, int far_offset, int near_offset, bool run_in, bool noise) {
    const char* trim_names[8] = {"u0", "m0", "l0", "u180", "m180", "l180", "e90", "e270"};
    std::ostringstream out;
    out.precision(12);
    out << "Corner " << quoted(setup.corner) << "\n"
        << "Corner_Data " << quoted(corner_file.string()) << "\n"
        << "PI_Code " << (codes ? codes->pi : -1) << "\n"
        << "DAC_Code " << (codes ? codes->dac : -1) << "\n";
    for (int n = 0; n < 8; ++n) out << "Trim_" << trim_names[n] << " " << (codes ? codes->trims[n] : 0) << "\n";
    out << "Aggressor_Delay " << alignment.aggressor_delay << "\n"
        << "Far_Offset " << far_offset << "\n"
        << "Near_Offset " << near_offset << "\n"
        << "Victim_Run_In " << (run_in ? victim_run_in : 0) << "\n"
        << "Aggressor_Run_In " << (run_in ? aggressor_run_in : 0) << "\n"
        << "Noise " << (noise ? 1 : 0) << "\n"
        << "Seed 1\n"
        << "Report_Samples " << (noise ? 0 : 1) << "\n";
    write_text(path, out.str());
}

void write_levels(const fs::path& path, const std::vector<int>& levels) {
    std::ostringstream out;
    for (int level : levels) out << level << "\n";
    write_text(path, out.str());
}

AmiRun run_ami(const Setup& setup, const fs::path& folder, const std::string& name, const fs::path& symbols,
               int samples_per_ui) {
    fs::path out = folder / (name + ".txt");
    fs::path log = folder / (name + ".log");
    fs::remove(out);
    std::ostringstream command;
    command << "'" << (setup.root / "build/venv/bin/python").string() << "' '" << (setup.root / "ami/run_ami.py").string()
            << "' --library '" << (setup.root / "build/ami/jaspra_ami.so").string() << "' --ami '"
            << (setup.root / "ami/jaspra.ami").string() << "' --parameters '" << (folder / (name + ".parameters")).string()
            << "' --impulse '" << (folder / "impulse.txt").string() << "' --symbols '" << symbols.string()
            << "' --samples-per-ui " << samples_per_ui << " --out '" << out.string() << "' > '" << log.string()
            << "' 2>&1";
    int status = std::system(command.str().c_str());
    if (status != 0) {
        std::ifstream text(log);
        std::stringstream reason;
        reason << text.rdbuf();
        throw std::runtime_error("AMI run " + name + " failed: " + reason.str());
    }
    return read_ami_run(out.string());
}

AmiViews run_ami_views(const Setup& setup, const model::Parameters& parameters, const Codes& codes,
                       const LaneSymbols& sent, const std::vector<int>& compared) {
    fs::path folder = setup.dir / "ami";
    fs::create_directories(folder);
    double cpu_before = child_cpu_seconds();

    // the corner's blocks, and the channel at the pads as an impulse matrix
    fs::path corner_file = folder / (setup.corner + ".corner");
    std::ofstream corner(corner_file);
    ami::write_corner_data(corner, parameters);
    corner.close();
    if (!corner) throw std::runtime_error("AMI: cannot write " + corner_file.string());

    std::size_t rows = parameters.victim_pad.volts.size() + ami_samples_per_ui;
    auto columns = impulse_columns({parameters.victim_pad.volts, parameters.far_pad.volts, parameters.near_pad.volts},
                                   ami_samples_per_ui, rows);
    std::ostringstream impulse;
    impulse.precision(12);
    impulse << "interval " << parameters.victim_pad.step << "\n";
    for (std::size_t n = 0; n < rows; ++n) impulse << columns[0][n] << " " << columns[1][n] << " " << columns[2][n] << "\n";
    write_text(folder / "impulse.txt", impulse.str());

    // the lane's symbols with the run-in, then a quiet tail
    std::vector<int> levels = sent.victim;
    levels.insert(levels.end(), ami_tail_symbols, 0);
    write_levels(folder / "lane_symbols.txt", levels);
    write_ami_parameters(folder / "lane.parameters", setup, corner_file, &codes, codes, codes.far_offset,
                         codes.near_offset, true, false);
    AmiViews views;
    views.lane = ami_eye(run_ami(setup, folder, "lane", folder / "lane_symbols.txt", ami_samples_per_ui), compared,
                         codes.sample_delay, victim_run_in, ui);

    // another window of the aggressors must give another eye
    int far = 0, near = 0;
    if (codes.far_offset == 0 && codes.near_offset == 0) far = 255, near = 1023;
    write_ami_parameters(folder / "offsets.parameters", setup, corner_file, &codes, codes, far, near, true, false);
    views.zero_offsets = ami_eye(run_ami(setup, folder, "offsets", folder / "lane_symbols.txt", ami_samples_per_ui),
                                 compared, codes.sample_delay, victim_run_in, ui)
                             .eyes;
    if (std::fabs(views.zero_offsets.worst - views.lane.eyes.worst) < 1e-6)
        views.faults.push_back("the eye at aggressor offsets (" + std::to_string(far) + ", " + std::to_string(near) +
                               ") equals the lane alignment's, so the offsets do not reach the library");

    // training on a PRBS7 preamble, with noise
    write_levels(folder / "training_symbols.txt", victim_levels(ami_training_symbols));
    write_ami_parameters(folder / "training.parameters", setup, corner_file, nullptr, codes, codes.far_offset,
                         codes.near_offset, false, true);
    AmiRun training = run_ami(setup, folder, "training", folder / "training_symbols.txt", ami_training_samples_per_ui);
    auto figure = [&](const std::string& key) {
        auto found = training.figures.find(key);
        if (found == training.figures.end()) throw std::runtime_error("AMI training run gave no " + key);
        return found->second;
    };
    views.locked = figure("lock") == 1;
    views.lock_cycle = figure("lock_cycle");
    if (!views.locked || views.lock_cycle < 0) {
        views.faults.push_back("the library did not hold lock at the end of its preamble");
    } else {
        views.dwell_code = static_cast<int>(figure("dwell_code"));
        views.dwell_steps = code_distance(views.dwell_code, codes.pi);
        if (views.dwell_steps > ami_dwell_limit)
            views.faults.push_back("the library dwells " + std::to_string(views.dwell_steps) +
                                   " steps from the model's code");
    }
    views.cpu_seconds = child_cpu_seconds() - cpu_before;
    return views;
}

std::array<int, 8> parse_trims(const std::string& text) {
    std::array<int, 8> trims{};
    std::istringstream fields(text);
    std::string field;
    int count = 0;
    while (std::getline(fields, field, ',')) {
        if (count == 8) throw std::runtime_error("--trims takes eight codes");
        trims[count] = whole_number(field, "--trims");
        trim_port_value(trims[count]);
        ++count;
    }
    if (count != 8) throw std::runtime_error("--trims takes eight codes, u0 m0 l0 u180 m180 l180 e90 e270");
    return trims;
}

const char* usage =
    "usage: rxbench model [--corner NAME] [--dir FOLDER]\n"
    "       rxbench lane [--corner NAME] [--dir FOLDER] [--symbols N]\n"
    "                    [--aggressor-delay-ps T [--far-offset N] [--near-offset N]]\n"
    "                    [--pi-code N] [--dac-code N] [--trims t0,...,t7]";

Setup parse_setup(int argc, char** argv) {
    Setup setup;
    setup.mode = argc > 1 ? argv[1] : "";
    if (setup.mode != "lane" && setup.mode != "model") throw std::runtime_error(usage);

    setup.root = fs::current_path();
    const char* corner = std::getenv("SIGNOFF_CORNER");
    const char* dir = std::getenv("SIGNOFF_DIR");
    setup.corner = corner ? corner : "typical";
    bool lane = setup.mode == "lane";
    std::optional<fs::path> given_dir;
    if (dir) given_dir = dir;
    for (int i = 2; i < argc; i += 2) {
        std::string option = argv[i];
        if (i + 1 >= argc) throw std::runtime_error(option + " needs a value");
        std::string value = argv[i + 1];
        if (option == "--corner") setup.corner = value;
        else if (option == "--dir") given_dir = value;
        else if (lane && option == "--symbols") setup.symbols = whole_number(value, option);
        else if (lane && option == "--aggressor-delay-ps") setup.aggressor_delay = finite_number(value, option) * 1e-12;
        else if (lane && option == "--far-offset") setup.far_offset = whole_number(value, option);
        else if (lane && option == "--near-offset") setup.near_offset = whole_number(value, option);
        else if (lane && option == "--pi-code") setup.pi_code = whole_number(value, option);
        else if (lane && option == "--dac-code") setup.dac_code = whole_number(value, option);
        else if (lane && option == "--trims") setup.trims = parse_trims(value);
        else throw std::runtime_error("unknown option " + option + " for " + setup.mode + "\n" + usage);
    }
    if (setup.symbols < minimum_compared)
        throw std::runtime_error("--symbols must be at least " + std::to_string(minimum_compared));
    if (setup.aggressor_delay && !(*setup.aggressor_delay >= 0 && *setup.aggressor_delay < ui))
        throw std::runtime_error("--aggressor-delay-ps must lie within one UI, 0 to below 500");
    if ((setup.far_offset || setup.near_offset) && !setup.aggressor_delay)
        throw std::runtime_error("--far-offset and --near-offset go with --aggressor-delay-ps");
    if (setup.far_offset && (*setup.far_offset < 0 || *setup.far_offset >= static_cast<int>(far_aggressor_period)))
        throw std::runtime_error("--far-offset must lie in 0 to 510");
    if (setup.near_offset && (*setup.near_offset < 0 || *setup.near_offset >= static_cast<int>(near_aggressor_period)))
        throw std::runtime_error("--near-offset must lie in 0 to 2046");
    if (setup.pi_code && (*setup.pi_code < 0 || *setup.pi_code >= pi_codes))
        throw std::runtime_error("--pi-code must lie in 0 to 63");
    if (setup.dac_code && (*setup.dac_code < 0 || *setup.dac_code >= dac_codes))
        throw std::runtime_error("--dac-code must lie in 0 to 31");
    if (!fs::exists(setup.root / "benches/corners" / (setup.corner + ".spice")) && !std::getenv("SIGNOFF_HEADER"))
        throw std::runtime_error("unknown corner " + setup.corner);
    setup.dir = fs::absolute(given_dir.value_or(fs::path("build") / (lane ? "lane" : "model-bench") / setup.corner));
    fs::create_directories(setup.dir);
    return setup;
}

// Prints a code under its own name, or with the prefix override_ when the
// command line set it, so that a design run is never taken for a trained one
std::string code_name(const std::string& name, bool overridden) {
    return overridden ? "override_" + name : name;
}

int run_lane_bench(const Setup& setup) {
    model::Parameters parameters = lane_parameters(setup);
    Codes codes = choose_codes(setup, parameters);

    print(code_name("pi_code", setup.pi_code.has_value()), codes.pi, "%.0f");
    print(code_name("dac_code", setup.dac_code.has_value()), codes.dac, "%.0f");
    for (int slicer = 0; slicer < 8; ++slicer)
        print(code_name(std::string("trim_") + slicer_names[slicer], setup.trims.has_value()), codes.trims[slicer],
              "%.0f");
    print(code_name("aggressor_delay_ps", setup.aggressor_delay.has_value()), codes.aggressor_delay * 1e12, "%.1f");
    print(code_name("far_offset", setup.aggressor_delay.has_value()), codes.far_offset, "%.0f");
    print(code_name("near_offset", setup.aggressor_delay.has_value()), codes.near_offset, "%.0f");
    print("threshold_mv", codes.threshold * 1e3, "%.2f");
    print("threshold_gain_in_place", parameters.threshold_gain, "%.4f");
    print("threshold_gain_slicer_bench", parameters.threshold_gain_bench, "%.4f");
    print("pulse_peak_mv", *std::max_element(parameters.victim.volts.begin(), parameters.victim.volts.end()) * 1e3,
          "%.2f");
    print("pulse_peak_ps", codes.sample_delay * 1e12, "%.1f");
    print("sample_phase_error_ps", std::remainder(codes.clock_edges[0] - codes.sample_delay, ui) * 1e12, "%.1f");

    // the model on the lane's symbols, run-in included
    LaneSymbols sent = lane_symbols(setup.symbols, codes.far_offset, codes.near_offset);
    long long victim_first = -static_cast<long long>(victim_run_in);
    long long aggressor_first = -static_cast<long long>(aggressor_run_in);
    model::ModelEyes model = model::model_eyes(parameters, codes.pi, codes.aggressor_delay,
                                               {sent.victim, false, victim_first}, {sent.far, false, aggressor_first},
                                               {sent.near, false, aggressor_first}, 0, setup.symbols);
    const Eyes& predicted = model.eyes;
    if (!setup.aggressor_delay && std::fabs(predicted.worst - codes.search_eye) > 1e-9)
        throw std::runtime_error("the model eye on the lane's symbols is not the one the alignment search found");
    print("model_eye_upper_mv", predicted.upper * 1e3, "%.2f");
    print("model_eye_middle_mv", predicted.middle * 1e3, "%.2f");
    print("model_eye_lower_mv", predicted.lower * 1e3, "%.2f");
    print("model_eye_min_mv", predicted.worst * 1e3, "%.2f");
    print_setters("model_eye_", setters_of(model.edges, model.samples.symbols));

    // the AMI library on the same symbols; a failure here keeps only row
    // ami_agreement from its figure
    std::optional<AmiViews> views;
    try {
        views = run_ami_views(setup, parameters, codes, sent, victim_levels(setup.symbols));
        print("ami_eye_upper_mv", views->lane.eyes.upper * 1e3, "%.2f");
        print("ami_eye_middle_mv", views->lane.eyes.middle * 1e3, "%.2f");
        print("ami_eye_lower_mv", views->lane.eyes.lower * 1e3, "%.2f");
        print("ami_eye_min_mv", views->lane.eyes.worst * 1e3, "%.2f");
        print("ami_symbol_errors", views->lane.errors, "%.0f");
        print("ami_model_error_pct", eye_model_error_pct(views->lane.eyes.worst, predicted.worst), "%.2f");
        print("ami_eye_other_offsets_mv", views->zero_offsets.worst * 1e3, "%.2f");
        print("ami_training_lock", views->locked, "%.0f");
        if (views->lock_cycle >= 0) print("ami_lock_time_us", views->lock_cycle * 4 * clock_period * 1e6, "%.2f");
        if (views->dwell_code >= 0) {
            print("ami_dwell_code", views->dwell_code, "%.0f");
            print("ami_dwell_steps_from_model", views->dwell_steps, "%.0f");
        }
        print("ami_cpu_s", views->cpu_seconds, "%.1f");
        for (const std::string& fault : views->faults) std::fprintf(stderr, "rxbench: AMI: %s\n", fault.c_str());
    } catch (const std::exception& error) {
        std::fprintf(stderr, "rxbench: AMI: %s\n", error.what());
        views.reset();
    }

    double cpu_before = child_cpu_seconds();
    double leak = calibration_leak(setup, codes);
    print("cal_eye_pp_mv", leak * 1e3, "%.2f");
    print("calibration_cpu_s", child_cpu_seconds() - cpu_before, "%.0f");

    LaneResult lane = run_lane(setup, codes);
    print("eye_upper_mv", lane.eyes.upper * 1e3, "%.2f");
    print("eye_middle_mv", lane.eyes.middle * 1e3, "%.2f");
    print("eye_lower_mv", lane.eyes.lower * 1e3, "%.2f");
    print("eye_min_mv", lane.eyes.worst * 1e3, "%.2f");
    print("eye_samples", lane.eye_samples, "%.0f");
    print_setters("eye_", lane.setters);
    print("margin_upper_above_mv", lane.margins.upper.above * 1e3, "%.2f");
    print("margin_upper_below_mv", lane.margins.upper.below * 1e3, "%.2f");
    print("margin_middle_above_mv", lane.margins.middle.above * 1e3, "%.2f");
    print("margin_middle_below_mv", lane.margins.middle.below * 1e3, "%.2f");
    print("margin_lower_above_mv", lane.margins.lower.above * 1e3, "%.2f");
    print("margin_lower_below_mv", lane.margins.lower.below * 1e3, "%.2f");
    print("supply_ma", lane.supply_current * 1e3);
    print("supply_ripple_mv", lane.supply_ripple * 1e3, "%.2f");
    print("energy_pj_per_bit", lane.energy_per_bit * 1e12);

    // last, so that a closed transistor eye still leaves every other figure
    print("eye_model_error_pct", eye_model_error_pct(predicted.worst, lane.eyes.worst), "%.2f");
    if (views && views->faults.empty())
        print("ami_eye_error_pct", eye_model_error_pct(views->lane.eyes.worst, lane.eyes.worst), "%.2f");
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        Setup setup = parse_setup(argc, argv);
        if (setup.mode == "model") return model::run_model_bench({setup.root, setup.dir, setup.corner});
        return run_lane_bench(setup);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "rxbench: %s\n", error.what());
        return 1;
    }
}
