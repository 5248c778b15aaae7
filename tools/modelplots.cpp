// Data for the model's training trace and phase-margin scan at one corner
#include <unistd.h>

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <memory>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "bench.hpp"
#include "blocks.hpp"
#include "controls.hpp"
#include "cpu_time.hpp"
#include "decks.hpp"
#include "eye.hpp"
#include "logic.hpp"
#include "measures.hpp"
#include "numbers.hpp"
#include "receiver.hpp"

namespace fs = std::filesystem;
using namespace jaspra;
using namespace jaspra::model;

namespace {

constexpr const char* parameters_header = "jaspra model parameters, format 1";
constexpr long long lock_limit = 50000;       // cycles, 200 us, as in the model bench
constexpr long long tracking_cycles = 8192;   // the model bench's dwell run
constexpr long long eye_symbols = 4094;
constexpr int scan_half_width = 24;           // steps either side of the trained code
constexpr double noise_sigmas = 4.9;

const char* slicer_names[slicer_count] = {"u0", "m0", "l0", "u180", "m180", "l180", "e90", "e270"};

void print(const std::string& name, double value) {
    std::printf("%s = %.6g\n", name.c_str(), value);
    std::fflush(stdout);
}

// Parameters file

void write_values(std::ostream& out, const std::string& key, const double* values, std::size_t count) {
    char text[32];
    out << key << " " << count;
    for (std::size_t i = 0; i < count; ++i) {
        std::snprintf(text, sizeof text, "%.17g", values[i]);
        out << " " << text;
    }
    out << "\n";
}

void write_value(std::ostream& out, const std::string& key, double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.17g", value);
    out << key << " " << text << "\n";
}

void write_pulse(std::ostream& out, const std::string& name, const Pulse& pulse) {
    write_value(out, name + "_start", pulse.start);
    write_value(out, name + "_step", pulse.step);
    write_values(out, name + "_volts", pulse.volts.data(), pulse.volts.size());
}

std::string parameters_text(const Parameters& p, const std::string& commit) {
    for (const std::string& name : {p.corner, commit})
        if (name.empty() || name.find_first_of(" \t\n") != std::string::npos)
            throw std::runtime_error("parameters: corner or commit is empty or holds white space");
    std::ostringstream out;
    out << parameters_header << "\n";
    out << "corner " << p.corner << "\n";
    out << "commit " << commit << "\n";
    write_pulse(out, "victim", p.victim);
    write_pulse(out, "far", p.far);
    write_pulse(out, "near", p.near);
    write_values(out, "offset", p.offset.data(), p.offset.size());
    write_value(out, "trim_up", p.trim_up);
    write_value(out, "trim_down", p.trim_down);
    write_value(out, "threshold_gain", p.threshold_gain);
    write_values(out, "dac_volts", p.dac_volts.data(), p.dac_volts.size());
    write_values(out, "pi_delay", p.pi_delay.data(), p.pi_delay.size());
    write_value(out, "ck0_first_edge", p.ck0_first_edge);
    write_values(out, "clock_load", p.clock_load.data(), p.clock_load.size());
    write_value(out, "ctle_noise_rms", p.ctle_noise_rms);
    write_value(out, "slicer_noise_rms", p.slicer_noise_rms);
    write_value(out, "jitter_rms", p.jitter_rms);
    write_value(out, "ctle_offset", p.ctle_offset);
    return out.str();
}

struct SavedParameters {
    Parameters parameters;
    std::string commit;
};

// Every key exactly once, no other key, and vectors of the stated length
SavedParameters parse_parameters(const std::string& text, const std::string& where) {
    std::istringstream in(text);
    std::string line;
    if (!std::getline(in, line) || line != parameters_header)
        throw std::runtime_error(where + ": first line is not '" + parameters_header + "'");

    std::map<std::string, std::vector<std::string>> fields;
    int number = 1;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream words(line);
        std::string key, word;
        if (!(words >> key)) continue;
        std::vector<std::string> values;
        while (words >> word) values.push_back(word);
        if (fields.count(key)) throw std::runtime_error(where + ":" + std::to_string(number) + ": " + key + " repeated");
        fields[key] = values;
    }

    std::set<std::string> used;
    auto take = [&](const std::string& key) -> const std::vector<std::string>& {
        auto found = fields.find(key);
        if (found == fields.end()) throw std::runtime_error(where + ": no " + key);
        used.insert(key);
        return found->second;
    };
    auto scalar = [&](const std::string& key) {
        const auto& values = take(key);
        if (values.size() != 1) throw std::runtime_error(where + ": " + key + " needs one value");
        return finite_number(values[0], where + ": " + key);
    };
    auto vector = [&](const std::string& key, std::size_t expected) {
        const auto& values = take(key);
        if (values.empty()) throw std::runtime_error(where + ": " + key + " has no count");
        double count = finite_number(values[0], where + ": " + key + " count");
        if (count != std::floor(count) || count < 1 || static_cast<std::size_t>(count) != values.size() - 1 ||
            (expected && count != expected))
            throw std::runtime_error(where + ": " + key + " holds the wrong number of values");
        std::vector<double> result;
        for (std::size_t i = 1; i < values.size(); ++i) result.push_back(finite_number(values[i], where + ": " + key));
        return result;
    };
    auto pulse = [&](const std::string& name) {
        Pulse p;
        p.start = scalar(name + "_start");
        p.step = scalar(name + "_step");
        p.volts = vector(name + "_volts", 0);
        if (!(p.step > 0)) throw std::runtime_error(where + ": " + name + "_step is not positive");
        return p;
    };
    auto fill = [&](auto& array, const std::string& key) {
        auto values = vector(key, array.size());
        std::copy(values.begin(), values.end(), array.begin());
    };

    SavedParameters saved;
    Parameters& p = saved.parameters;
    const auto& corner = take("corner");
    if (corner.size() != 1) throw std::runtime_error(where + ": corner needs one name");
    p.corner = corner[0];
    const auto& commit = take("commit");
    if (commit.size() != 1) throw std::runtime_error(where + ": commit needs one name");
    saved.commit = commit[0];
    p.victim = pulse("victim");
    p.far = pulse("far");
    p.near = pulse("near");
    fill(p.offset, "offset");
    p.trim_up = scalar("trim_up");
    p.trim_down = scalar("trim_down");
    p.threshold_gain = scalar("threshold_gain");
    fill(p.dac_volts, "dac_volts");
    fill(p.pi_delay, "pi_delay");
    p.ck0_first_edge = scalar("ck0_first_edge");
    fill(p.clock_load, "clock_load");
    p.ctle_noise_rms = scalar("ctle_noise_rms");
    p.slicer_noise_rms = scalar("slicer_noise_rms");
    p.jitter_rms = scalar("jitter_rms");
    p.ctle_offset = scalar("ctle_offset");

    for (const auto& field : fields)
        if (!used.count(field.first)) throw std::runtime_error(where + ": unknown key " + field.first);
    for (int code = 1; code < pi_codes; ++code)
        if (!(p.pi_delay[code] > p.pi_delay[code - 1]))
            throw std::runtime_error(where + ": pi_delay does not rise at code " + std::to_string(code));
    for (int code = 1; code < dac_codes; ++code)
        if (!(p.dac_volts[code] > p.dac_volts[code - 1]))
            throw std::runtime_error(where + ": dac_volts does not rise at code " + std::to_string(code));
    return saved;
}

SavedParameters read_parameters(const fs::path& path, const std::string& corner) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path.string());
    std::stringstream text;
    text << in.rdbuf();
    SavedParameters saved = parse_parameters(text.str(), path.string());
    if (saved.parameters.corner != corner)
        throw std::runtime_error(path.string() + " holds corner " + saved.parameters.corner + ", not " + corner);
    return saved;
}

// Training trace

struct LanePatterns {
    Pattern victim, far, near;
};

LanePatterns prbs_patterns() {
    return {{victim_levels(127), true}, {far_aggressor_levels(511), true}, {near_aggressor_levels(2047), true}};
}

struct TraceRow {
    double time_us;
    int pi_code;
    int dac_code;
    std::array<int, slicer_count> trims;
    bool cal_en;
    int state;
    bool lock;
};

struct TrainingTrace {
    std::vector<TraceRow> rows;
    long long lock_cycle = -1;
    int dwell_code = 0;
    int lock_losses = 0;
};

// The model bench's training run, cycle by cycle: wake-up with the
// aggressors at zero delay, lock, then the dwell run
TrainingTrace training_trace(const Parameters& parameters) {
    std::unique_ptr<Logic> logic = make_rx_logic();
    LanePatterns patterns = prbs_patterns();
    Lane lane(parameters, Conditions{}, patterns.victim, patterns.far, patterns.near);
    Receiver receiver(*logic, lane);
    receiver.wake_up();

    TrainingTrace trace;
    auto record = [&](const LogicOutputs& out) {
        const Controls& controls = receiver.controls();
        trace.rows.push_back({receiver.time() * 1e6, controls.slice_code[0], controls.dac_code, controls.trim,
                              controls.cal_en, out.state, out.lock});
    };
    record(receiver.outputs());
    while (receiver.cycles() < lock_limit) {
        const LogicOutputs& out = receiver.cycle();
        record(out);
        if (out.lock) {
            trace.lock_cycle = receiver.cycles();
            break;
        }
    }
    if (trace.lock_cycle < 0) throw std::runtime_error("the logic did not lock within 200 us");

    std::vector<int> codes;
    LockWatch watch;
    watch.add(true);
    for (long long i = 0; i < tracking_cycles; ++i) {
        const LogicOutputs& out = receiver.cycle();
        record(out);
        watch.add(out.lock);
        codes.push_back(receiver.controls().slice_code[0]);
    }
    trace.dwell_code = dwell_code(codes);
    trace.lock_losses = watch.losses();
    return trace;
}

// Phase-margin scan

// The same pulses sampled delta later, for every lane at once
Parameters sampled_later(const Parameters& parameters, double delta) {
    Parameters shifted = parameters;
    for (Pulse* pulse : {&shifted.victim, &shifted.far, &shifted.near}) pulse->start -= delta;
    return shifted;
}

// Noise-free data samples of the ck0 (0) and ck180 (1) slicers at one code
struct ClockSamples {
    std::array<std::vector<double>, 2> values;
    std::array<std::vector<int>, 2> levels;
};

ClockSamples clock_samples(Lane& lane, int code, long long first, long long count) {
    lane.set_codes({code, (code + 16) % 64, (code + 32) % 64, (code + 48) % 64});
    ClockSamples samples;
    long long period = static_cast<long long>(std::floor(first * ui / clock_period)) - 8;
    long long stop = static_cast<long long>(std::ceil((first + count) * ui / clock_period)) + 8;
    for (; period <= stop; ++period)
        for (int clock : {0, 1}) {
            double t = lane.sample_time(period, 2 * clock);
            long long symbol = lane.symbol_at(t);
            if (symbol < first || symbol >= first + count) continue;
            samples.values[clock].push_back(lane.eye(t));
            samples.levels[clock].push_back(lane.level_at(t));
        }
    return samples;
}

// Smallest distance from a data slicer's switching point to the samples on
// either side of it, over the six data slicers. The CTLE pair offset adds
// to the input, so it moves every switching point the other way.
struct SlicerMargin {
    double volts = 0;
    int slicer = 0;
};

SlicerMargin slicer_margin(const Lane& lane, const ClockSamples& samples, const Controls& controls) {
    constexpr int above[3] = {3, 1, -1};
    SlicerMargin worst{1e9, -1};
    for (int clock : {0, 1})
        for (int k = 0; k < 3; ++k) {
            int n = 3 * clock + k;
            double point = lane.switching_point(n, controls) - lane.parameters().ctle_offset;
            double lowest_above = 1e9, highest_below = -1e9;
            const auto& values = samples.values[clock];
            const auto& levels = samples.levels[clock];
            for (std::size_t i = 0; i < values.size(); ++i) {
                if (levels[i] == above[k]) lowest_above = std::min(lowest_above, values[i]);
                if (levels[i] == above[k] - 2) highest_below = std::max(highest_below, values[i]);
            }
            if (lowest_above > 1e8 || highest_below < -1e8)
                throw std::runtime_error(std::string("margin: slicer ") + slicer_names[n] + " misses a level");
            double margin = std::min(lowest_above - point, point - highest_below);
            if (margin < worst.volts) worst = {margin, n};
        }
    return worst;
}

struct ScanPoint {
    double eye = 0;          // worst of the three vertical eyes, noise free
    double eye_noise = 0;    // same, less the noise on both sides, at the worst phase within the jitter
    double margin = 0;       // smallest slicer margin at the trained thresholds, noise free
    double margin_noise = 0;
    int margin_slicer = 0;   // slicer of the noisy margin
};

// Phases within +-4.9 sigma of jitter, at a quarter of that range apart
std::vector<double> jitter_offsets(double jitter_rms) {
    double reach = noise_sigmas * jitter_rms;
    if (reach == 0) return {0.0};
    return {-reach, -reach / 2, 0.0, reach / 2, reach};
}

ScanPoint scan_point(const Parameters& parameters, const Conditions& conditions, const LanePatterns& patterns,
                     const Controls& trained, int code, long long first, long long count) {
    double sigma = std::hypot(parameters.ctle_noise_rms, parameters.slicer_noise_rms);
    ScanPoint point;
    point.eye_noise = point.margin_noise = 1e9;
    for (double delta : jitter_offsets(parameters.jitter_rms)) {
        Lane lane(sampled_later(parameters, delta), conditions, patterns.victim, patterns.far, patterns.near);
        ClockSamples samples = clock_samples(lane, code, first, count);
        std::vector<double> values = samples.values[0];
        std::vector<int> levels = samples.levels[0];
        values.insert(values.end(), samples.values[1].begin(), samples.values[1].end());
        levels.insert(levels.end(), samples.levels[1].begin(), samples.levels[1].end());
        double eye = vertical_eyes(values, levels).worst;
        SlicerMargin margin = slicer_margin(lane, samples, trained);
        if (delta == 0) {
            point.eye = eye;
            point.margin = margin.volts;
        }
        point.eye_noise = std::min(point.eye_noise, eye - 2 * noise_sigmas * sigma);
        if (margin.volts - noise_sigmas * sigma < point.margin_noise) {
            point.margin_noise = margin.volts - noise_sigmas * sigma;
            point.margin_slicer = margin.slicer;
        }
    }
    return point;
}

// Codes either side of the trained one, in steps, over which a figure stays
// above zero without a gap; none when it is not positive at the trained code
struct OpenRange {
    bool open = false;
    int first = 0, last = 0;
};

OpenRange open_range(const std::vector<int>& offsets, const std::vector<double>& values) {
    if (offsets.size() != values.size() || offsets.empty()) throw std::runtime_error("range: no scan");
    auto centre = std::find(offsets.begin(), offsets.end(), 0);
    if (centre == offsets.end()) throw std::runtime_error("range: the scan misses the trained code");
    for (std::size_t i = 1; i < offsets.size(); ++i)
        if (offsets[i] != offsets[i - 1] + 1) throw std::runtime_error("range: offsets are not consecutive");
    std::size_t middle = centre - offsets.begin();
    OpenRange range;
    if (!(values[middle] > 0)) return range;
    std::size_t low = middle, high = middle;
    while (low > 0 && values[low - 1] > 0) --low;
    while (high + 1 < values.size() && values[high + 1] > 0) ++high;
    range.open = true;
    range.first = offsets[low];
    range.last = offsets[high];
    return range;
}

// Aggressor delay in steps of 1/64 UI that leaves the smallest noise-free
// eye at the code, as the model bench finds it
double worst_aggressor_delay(const Parameters& parameters, const LanePatterns& patterns, int code) {
    Conditions conditions;
    conditions.noise = false;
    double worst = 1e9, worst_delay = 0;
    for (int step = 0; step < 64; ++step) {
        conditions.aggressor_delay = step * ui / 64;
        Lane lane(parameters, conditions, patterns.victim, patterns.far, patterns.near);
        EyeSamples samples = data_samples(lane, code, 0, eye_symbols);
        double eye = vertical_eyes(samples.values, samples.levels).worst;
        if (eye < worst) {
            worst = eye;
            worst_delay = conditions.aggressor_delay;
        }
    }
    return worst_delay;
}

// Sampling phase of a code after the trained one, unwrapped across code 63
double phase_after(const Parameters& parameters, int trained, int offset) {
    int code = ((trained + offset) % pi_codes + pi_codes) % pi_codes;
    int turns = static_cast<int>(std::floor(static_cast<double>(trained + offset) / pi_codes));
    return parameters.pi_delay[code] + turns * clock_period - parameters.pi_delay[trained];
}

// Output files

std::string command_output(const std::string& command) {
    std::unique_ptr<FILE, int (*)(FILE*)> pipe(popen(command.c_str(), "r"), pclose);
    if (!pipe) throw std::runtime_error("cannot run " + command);
    std::string text;
    char buffer[256];
    while (std::fgets(buffer, sizeof buffer, pipe.get())) text += buffer;
    if (pclose(pipe.release()) != 0) throw std::runtime_error(command + " failed");
    return text;
}

// Short hash of HEAD, with a + when the circuit, benches, model or logic
// differ from it in the working tree
std::string source_commit(const fs::path& root) {
    std::string git = "git -C '" + root.string() + "' ";
    std::string hash = command_output(git + "rev-parse --short HEAD 2>/dev/null");
    hash.erase(hash.find_last_not_of(" \n") + 1);
    if (hash.empty()) throw std::runtime_error("git gives no commit");
    std::string changes =
        command_output(git + "status --porcelain -- spice benches channel measure model rtl 2>/dev/null");
    return changes.empty() ? hash : hash + "+";
}

void write_file(const fs::path& path, const std::string& text) {
    fs::remove(path);
    std::ofstream out(path);
    out << text;
    out.close();
    if (!out) throw std::runtime_error("cannot write " + path.string());
}

std::string noise_header(const Parameters& p) {
    char text[400];
    std::snprintf(text, sizeof text,
                  "# noise: CTLE %.3f mV rms, slicer %.3f mV rms, together %.3f mV rms; jitter %.2f ps rms; "
                  "margin %.1f sigma\n",
                  p.ctle_noise_rms * 1e3, p.slicer_noise_rms * 1e3,
                  std::hypot(p.ctle_noise_rms, p.slicer_noise_rms) * 1e3, p.jitter_rms * 1e12, noise_sigmas);
    return text;
}

// Options

struct Setup {
    fs::path root;
    fs::path dir;
    std::string corner = "typical";
    fs::path parameters;
};

const char* usage =
    "usage: modelplots [--corner NAME] [--dir FOLDER] [--parameters FILE]\n"
    "       modelplots check\n"
    "Without --parameters the block benches run at the corner and the parameters are\n"
    "saved to FOLDER/parameters.txt, which --parameters reads back.";

Setup parse_setup(int argc, char** argv) {
    Setup setup;
    setup.root = fs::current_path();
    std::string dir;
    for (int i = 1; i < argc; i += 2) {
        std::string option = argv[i];
        if (i + 1 >= argc) throw std::runtime_error(option + " needs a value\n" + usage);
        std::string value = argv[i + 1];
        if (option == "--corner") setup.corner = value;
        else if (option == "--dir") dir = value;
        else if (option == "--parameters") setup.parameters = value;
        else throw std::runtime_error("unknown option " + option + "\n" + usage);
    }
    if (!fs::exists(setup.root / "benches/corners" / (setup.corner + ".spice")))
        throw std::runtime_error("unknown corner " + setup.corner + " (run from the project root)");
    setup.dir = fs::absolute(dir.empty() ? fs::path("build/plots") / setup.corner : fs::path(dir));
    fs::create_directories(setup.dir);
    return setup;
}

int run(const Setup& setup) {
    std::string hash = source_commit(setup.root);
    double start = (own_cpu_seconds() + child_cpu_seconds());

    // parameters, measured once
    Parameters parameters;
    if (setup.parameters.empty()) {
        parameters = measure_parameters({setup.root, setup.dir / "blocks", setup.corner}, Assumptions{});
        write_file(setup.dir / "parameters.txt", parameters_text(parameters, hash));
        print("block_cpu_s", (own_cpu_seconds() + child_cpu_seconds()) - start);
    } else {
        SavedParameters saved = read_parameters(setup.parameters, setup.corner);
        parameters = saved.parameters;
        if (saved.commit != hash) {
            std::fprintf(stderr, "modelplots: parameters measured on %s, tree now at %s\n", saved.commit.c_str(),
                         hash.c_str());
            hash += ", parameters from " + saved.commit;
        }
    }

    // training trace
    double model_start = (own_cpu_seconds() + child_cpu_seconds());
    TrainingTrace trace = training_trace(parameters);
    TrainedCodes trained = train(parameters);
    const TraceRow& last = trace.rows.back();
    if (trained.pi_code != trace.dwell_code || trained.dac_code != last.dac_code || trained.trims != last.trims ||
        trained.lock_time != trace.lock_cycle * 4 * clock_period || trained.lock_losses != trace.lock_losses)
        throw std::runtime_error("the trace does not end at the codes that train() returns");

    std::ostringstream text;
    text << "# training trace of the model at " << setup.corner << "\n"
         << "# commit " << hash << "\n"
         << "# lock_cycle " << trace.lock_cycle << " dwell_code " << trace.dwell_code << "\n"
         << "# time_us pi_code dac_code";
    for (const char* name : slicer_names) text << " trim_" << name;
    text << " cal_en state lock\n";
    char line[160];
    for (const TraceRow& row : trace.rows) {
        std::snprintf(line, sizeof line, "%.3f %d %d", row.time_us, row.pi_code, row.dac_code);
        text << line;
        for (int trim : row.trims) text << " " << trim;
        text << " " << row.cal_en << " " << row.state << " " << row.lock << "\n";
    }
    write_file(setup.dir / "training_trace.txt", text.str());

    print("lock_time_us", trained.lock_time * 1e6);
    print("tracking_lock_losses", trace.lock_losses);
    print("trained_pi_code", trained.pi_code);
    print("trained_dac_code", trained.dac_code);
    for (int n = 0; n < slicer_count; ++n) print(std::string("trained_trim_") + slicer_names[n], trained.trims[n]);

    // margin scan around the trained code, aggressors quiet and at their worst delay
    LanePatterns patterns = prbs_patterns();
    double worst_delay = worst_aggressor_delay(parameters, patterns, trained.pi_code);
    Controls codes;
    codes.dac_code = trained.dac_code;
    codes.trim = trained.trims;

    Conditions quiet;
    quiet.noise = false;
    quiet.aggressors_on = false;
    Conditions crowded = quiet;
    crowded.aggressors_on = true;
    crowded.aggressor_delay = worst_delay;

    std::vector<int> offsets;
    std::vector<ScanPoint> quiet_points, crowded_points;
    for (int offset = -scan_half_width; offset <= scan_half_width; ++offset) {
        int code = ((trained.pi_code + offset) % pi_codes + pi_codes) % pi_codes;
        offsets.push_back(offset);
        quiet_points.push_back(scan_point(parameters, quiet, patterns, codes, code, 0, eye_symbols));
        crowded_points.push_back(scan_point(parameters, crowded, patterns, codes, code, 0, eye_symbols));
    }

    text.str("");
    text << "# phase-margin scan of the model at " << setup.corner << "\n"
         << "# commit " << hash << "\n"
         << "# trained pi_code " << trained.pi_code << ", dac_code " << trained.dac_code << ", worst aggressor delay "
         << worst_delay * 1e12 << " ps\n"
         << noise_header(parameters)
         << "# offset_steps code phase_ps quiet_eye_mv quiet_eye_noise_mv quiet_margin_mv quiet_margin_noise_mv"
            " worst_eye_mv worst_eye_noise_mv worst_margin_mv worst_margin_noise_mv\n";
    for (std::size_t i = 0; i < offsets.size(); ++i) {
        const ScanPoint& q = quiet_points[i];
        const ScanPoint& w = crowded_points[i];
        int code = ((trained.pi_code + offsets[i]) % pi_codes + pi_codes) % pi_codes;
        std::snprintf(line, sizeof line, "%d %d %.2f %.3f %.3f %.3f %.3f %.3f %.3f %.3f %.3f\n", offsets[i], code,
                      phase_after(parameters, trained.pi_code, offsets[i]) * 1e12, q.eye * 1e3, q.eye_noise * 1e3,
                      q.margin * 1e3, q.margin_noise * 1e3, w.eye * 1e3, w.eye_noise * 1e3, w.margin * 1e3,
                      w.margin_noise * 1e3);
        text << line;
    }
    write_file(setup.dir / "margin_scan.txt", text.str());

    // summary
    print("noise_rms_mv", std::hypot(parameters.ctle_noise_rms, parameters.slicer_noise_rms) * 1e3);
    print("jitter_rms_ps", parameters.jitter_rms * 1e12);
    print("noise_sigmas", noise_sigmas);
    print("aggressor_delay_ps", worst_delay * 1e12);
    std::size_t centre = scan_half_width;
    print("eye_quiet_mv", quiet_points[centre].eye * 1e3);
    print("eye_aggressors_mv", crowded_points[centre].eye * 1e3);
    struct Figure {
        const char* name;
        const std::vector<ScanPoint>& points;
        double ScanPoint::*value;
    };
    for (const Figure& f : {Figure{"quiet_eye_noise", quiet_points, &ScanPoint::eye_noise},
                            Figure{"quiet_margin_noise", quiet_points, &ScanPoint::margin_noise},
                            Figure{"worst_eye_noise", crowded_points, &ScanPoint::eye_noise},
                            Figure{"worst_margin_noise", crowded_points, &ScanPoint::margin_noise}}) {
        std::vector<double> values;
        for (const ScanPoint& point : f.points) values.push_back(point.*(f.value));
        OpenRange range = open_range(offsets, values);
        std::string name = f.name;
        print(name + "_open_codes", range.open ? range.last - range.first + 1 : 0);
        if (range.open) {
            print(name + "_first_step", range.first);
            print(name + "_last_step", range.last);
        }
    }
    print("model_cpu_s", (own_cpu_seconds() + child_cpu_seconds()) - model_start);
    print("total_cpu_s", (own_cpu_seconds() + child_cpu_seconds()) - start);
    return 0;
}

// Known-answer checks

int failures = 0;

void expect(bool condition, const std::string& what) {
    if (!condition) {
        std::fprintf(stderr, "check failed: %s\n", what.c_str());
        ++failures;
    }
}

void expect_near(double value, double expected, double tolerance, const std::string& what) {
    expect(std::fabs(value - expected) <= tolerance,
           what + ": " + std::to_string(value) + ", expected " + std::to_string(expected));
}

void expect_throw(const std::function<void()>& body, const std::string& what) {
    try {
        body();
    } catch (const std::exception&) {
        return;
    }
    expect(false, what + " did not fail");
}

// Rectangular pulse of one UI at 0.3 V, so every sample lies exactly on
// a level: +-0.1 and +-0.3 V
Parameters rectangle() {
    Parameters p;
    p.corner = "typical";
    for (int i = 0; i <= 128; ++i) p.victim.volts.push_back(i > 32 && i < 96 ? 0.3 : 0.0);
    p.victim.volts[64] = 0.3 + 1e-9;  // a unique peak at 1 UI
    p.far.volts = {0.0, 0.01, 0.02, 0.0};
    p.near.volts = {0.0, -0.02, 0.0};
    for (int n = 0; n < slicer_count; ++n) p.offset[n] = 0;
    p.trim_up = 2.0e-3;
    p.trim_down = 1.5e-3;
    p.threshold_gain = 1;
    for (int code = 0; code < dac_codes; ++code) p.dac_volts[code] = 0.0125 * code;  // code 16 is 0.2 V
    for (int code = 0; code < pi_codes; ++code) p.pi_delay[code] = 0.4e-9 + code * pi_step;
    p.ck0_first_edge = 0.1e-9;  // both data clocks on the pulse peak
    p.ctle_noise_rms = 3e-3;
    p.slicer_noise_rms = 4e-3;
    p.jitter_rms = 0;
    p.ctle_offset = 0;
    return p;
}

void check_parameters_file() {
    Parameters p = rectangle();
    p.victim.start = -1.25e-12;
    p.offset = {1e-3, -2e-3, 3e-3, -4e-3, 5e-3, -6e-3, 7e-3, -8.123456789012345e-3};
    p.jitter_rms = 2e-12;
    p.ctle_offset = -2e-3;
    p.clock_load = {-1.5e-12, -6.9e-12, -1.25e-12, -7.0e-12};
    std::string text = parameters_text(p, "abc1234+");
    SavedParameters saved = parse_parameters(text, "round trip");
    const Parameters& back = saved.parameters;
    expect(saved.commit == "abc1234+", "round trip: commit");
    expect(back.corner == p.corner, "round trip: corner");
    expect(back.victim.volts == p.victim.volts && back.victim.start == p.victim.start &&
               back.victim.step == p.victim.step, "round trip: victim pulse");
    expect(back.far.volts == p.far.volts && back.near.volts == p.near.volts, "round trip: aggressor pulses");
    expect(back.offset == p.offset, "round trip: offsets");
    expect(back.trim_up == p.trim_up && back.trim_down == p.trim_down && back.threshold_gain == p.threshold_gain,
           "round trip: slicer figures");
    expect(back.dac_volts == p.dac_volts && back.pi_delay == p.pi_delay, "round trip: DAC and interpolator tables");
    expect(back.clock_load == p.clock_load, "round trip: clock loads");
    expect(back.ck0_first_edge == p.ck0_first_edge && back.ctle_noise_rms == p.ctle_noise_rms &&
               back.slicer_noise_rms == p.slicer_noise_rms && back.jitter_rms == p.jitter_rms &&
               back.ctle_offset == p.ctle_offset, "round trip: noise, jitter and offsets");

    auto replace = [&](const std::string& from, const std::string& to) {
        std::string changed = text;
        std::size_t at = changed.find(from);
        if (at == std::string::npos) throw std::logic_error("check: no " + from);
        changed.replace(at, from.size(), to);
        return changed;
    };
    expect_throw([&] { parse_parameters("", "empty"); }, "empty file");
    expect_throw([&] { parse_parameters(replace("format 1", "format 2"), "header"); }, "wrong header");
    expect_throw([&] { parse_parameters(replace("trim_up ", "trim_upper "), "key"); }, "unknown key");
    expect_throw([&] { parse_parameters(replace("\ntrim_down", "\ntrim_up 1\ntrim_down"), "twice"); }, "repeated key");
    expect_throw([&] { parse_parameters(replace("threshold_gain 1", "threshold_gain 1x"), "garbled"); },
                 "garbled number");
    expect_throw([&] { parse_parameters(replace("threshold_gain 1", "threshold_gain nan"), "nan"); }, "nan");
    expect_throw([&] { parse_parameters(replace("offset 8 ", "offset 7 "), "count"); }, "wrong count");
    expect_throw([&] { parse_parameters(replace("dac_volts 32 ", "dac_volts 33 "), "count"); }, "count past the end");
    expect_throw([&] { parse_parameters(text.substr(0, text.find("\npi_delay")), "short"); }, "cut-off file");
    expect_throw([&] { read_parameters("nokit/parameters.txt", "typical"); }, "missing file");

    fs::path temporary = fs::temp_directory_path() / ("modelplots_check_" + std::to_string(getpid()) + ".txt");
    write_file(temporary, text);
    expect_throw([&] { read_parameters(temporary, "slow"); }, "corner mismatch");
    expect(read_parameters(temporary, "typical").parameters.pi_delay == p.pi_delay, "file round trip");
    fs::remove(temporary);

    Parameters falling = p;
    std::swap(falling.pi_delay[10], falling.pi_delay[11]);
    expect_throw([&] { parse_parameters(parameters_text(falling, "abc1234"), "falling"); },
                 "interpolator delay not rising");
    expect_throw([&] { parse_parameters(replace("commit abc1234+\n", ""), "no commit"); }, "missing commit");
    expect_throw([&] { parameters_text(p, ""); }, "empty commit");
}

void check_scan() {
    Parameters p = rectangle();
    LanePatterns patterns = prbs_patterns();
    Conditions quiet;
    quiet.noise = false;
    quiet.aggressors_on = false;
    Controls trained;
    trained.dac_code = 16;

    // levels at +-0.1 and +-0.3 V: eyes of 200 mV, thresholds at 0.2, 0 and -0.2 V
    ScanPoint point = scan_point(p, quiet, patterns, trained, 0, 0, 1000);
    expect_near(point.eye, 0.2, 1e-6, "rectangle eye");
    expect_near(point.margin, 0.1, 1e-6, "rectangle margin");

    // sigma = hypot(3, 4) = 5 mV, on both sides of the eye and on one side of a slicer
    expect_near(point.eye_noise, 0.2 - 2 * 4.9 * 5e-3, 1e-6, "eye less the noise");
    expect_near(point.margin_noise, 0.1 - 4.9 * 5e-3, 1e-6, "margin less the noise");

    // raised u180 and lowered l0, each alone: the worst slicer and its margin
    Parameters raised = p;
    raised.offset[u180] = 0.03;
    point = scan_point(raised, quiet, patterns, trained, 0, 0, 1000);
    expect_near(point.margin, 0.07, 1e-6, "u180 raised 30 mV");
    expect(point.margin_slicer == u180, "u180 raised is the worst slicer");
    Parameters lowered = p;
    lowered.offset[l0] = -0.03;
    lowered.offset[m180] = 0.01;
    point = scan_point(lowered, quiet, patterns, trained, 0, 0, 1000);
    expect_near(point.margin, 0.07, 1e-6, "l0 lowered 30 mV");
    expect(point.margin_slicer == l0, "l0 lowered is the worst slicer");

    // a positive trim raises the switching point; a positive CTLE offset lowers it
    Controls trimmed = trained;
    trimmed.trim[m0] = 5;
    point = scan_point(p, quiet, patterns, trimmed, 0, 0, 1000);
    expect_near(point.margin, 0.1 - 5 * 2.0e-3, 1e-6, "m0 trimmed +5");
    expect(point.margin_slicer == m0, "m0 trimmed is the worst slicer");
    trimmed.trim[m0] = -4;
    point = scan_point(p, quiet, patterns, trimmed, 0, 0, 1000);
    expect_near(point.margin, 0.1 - 4 * 1.5e-3, 1e-6, "m0 trimmed -4");
    Parameters offset = p;
    offset.ctle_offset = 0.02;
    point = scan_point(offset, quiet, patterns, trained, 0, 0, 1000);
    expect_near(point.margin, 0.08, 1e-6, "input raised 20 mV");
    offset.ctle_offset = -0.02;
    trimmed.trim[m0] = 0;
    trimmed.trim[u0] = 5;
    point = scan_point(offset, quiet, patterns, trimmed, 0, 0, 1000);
    expect_near(point.margin, 0.07, 1e-6, "input lowered 20 mV and u0 trimmed +5");
    expect(point.margin_slicer == u0, "u0 is the worst slicer with the input lowered");

    // sampling later moves every pulse earlier by the same time
    Parameters later = sampled_later(p, 10e-12);
    expect_near(later.victim.at(100e-12), p.victim.at(110e-12), 1e-12, "later sampling direction");
    expect_near(later.far.at(5e-12), p.far.at(15e-12), 1e-12, "aggressors move with the victim");

    // jitter: 4.9 sigma either side in quarter steps
    std::vector<double> phases = jitter_offsets(2e-12);
    expect(phases.size() == 5 && std::fabs(phases.front() + 9.8e-12) < 1e-18 &&
               std::fabs(phases.back() - 9.8e-12) < 1e-18, "jitter reach of 4.9 sigma");
    expect(jitter_offsets(0).size() == 1, "no jitter, one phase");

    // a sample moved off its level by jitter narrows the noisy eye only
    Parameters jittered = p;
    jittered.victim.volts.assign(129, 0.0);
    for (int i = 0; i <= 128; ++i)
        jittered.victim.volts[i] = 0.3 * std::max(0.0, 1 - std::fabs(i - 64) / 64.0);
    jittered.jitter_rms = 2e-12;
    jittered.ctle_noise_rms = jittered.slicer_noise_rms = 0;
    point = scan_point(jittered, quiet, patterns, trained, 0, 0, 1000);
    // A triangle of one UI either side, sampled s UI off its peak, gives an
    // upper eye of 0.3 (1 - 2s) - (0.1 + 0.2s) = 0.2 - 0.8s
    double shift = 9.8e-12 / ui;
    expect_near(point.eye, 0.2, 1e-6, "triangle eye on its peak");
    expect_near(point.eye_noise, 0.2 - 0.8 * shift, 1e-6, "triangle eye under jitter");

    // open range around the trained code, unequal sides in both orders
    std::vector<int> offsets = {-3, -2, -1, 0, 1, 2, 3};
    OpenRange range = open_range(offsets, {1, -1, 2, 3, 4, -5, 6});
    expect(range.open && range.first == -1 && range.last == 1, "open range -1 to 1");
    range = open_range(offsets, {1, 1, 1, 3, -4, 5, 6});
    expect(range.open && range.first == -3 && range.last == 0, "open range -3 to 0");
    range = open_range(offsets, {1, 2, 3, 0, 4, 5, 6});
    expect(!range.open, "closed at the trained code");
    expect_throw([&] { open_range({-1, 1}, {1, 1}); }, "no trained code");
    expect_throw([&] { open_range({-1, 0, 2}, {1, 1, 1}); }, "gap in the offsets");
    expect_throw([&] { open_range({0}, {}); }, "missing values");

    // unwrapped phase across code 63
    expect_near(phase_after(p, 62, 3) / pi_step, 3, 1e-9, "phase past code 63");
    expect_near(phase_after(p, 1, -3) / pi_step, -3, 1e-9, "phase before code 0");
}

int run_checks() {
    check_parameters_file();
    check_scan();
    std::printf("modelplots checks: %d failed\n", failures);
    return failures == 0 ? 0 : 1;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        if (argc == 2 && std::string(argv[1]) == "check") return run_checks();
        return run(parse_setup(argc, argv));
    } catch (const std::exception& error) {
        std::fprintf(stderr, "modelplots: %s\n", error.what());
        return 1;
    }
}
