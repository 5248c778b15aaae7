// Offset bench: slicers and CTLE pairs under mismatch, the logic's calibration, the residual
#include <dlfcn.h>
#include <ngspice/sharedspice.h>
#include <sys/resource.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "../offset/offset_measure.hpp"
#include "spice.hpp"

namespace fs = std::filesystem;
using namespace jaspra;
using namespace jaspra::offset;

namespace {

// A decision is read 400 ps after its clock edge, before the slicer resets
constexpr double decision_window = 0.4e-9;

// A decision is centred 25 ps after its clock edge, about the middle of the
// integration. On a 16 mV/ns ramp the eye nodes move 0.4 mV in that time,
// which would otherwise be a bias.
constexpr double aperture = 25e-12;
constexpr double readout_level = 0.05;
constexpr double settled_level = 0.5;
constexpr double probe_resistor = 20e3;
constexpr double stated_noise = 1.5e-3;
constexpr int ramp_limit = 6;
constexpr double probe_reach = 0.25;
constexpr double nominal_step = 2.35e-3;
constexpr double fine_rate = 4e-3;

double cpu_seconds() {
    double total = 0;
    for (int who : {RUSAGE_SELF, RUSAGE_CHILDREN}) {
        rusage usage{};
        getrusage(who, &usage);
        total += usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
    }
    return total;
}

void write_file(const fs::path& path, const std::string& text) {
    std::ofstream out(path);
    out << text;
    if (!out) throw std::runtime_error("cannot write " + path.string());
}

// ngspice as a shared library, so the netlist and its mismatch are drawn once
// for the whole sample. The program is built without -lngspice, so the
// library is opened at run time.
class Spice {
public:
    explicit Spice(const fs::path& log_path) : log_(log_path) {
        if (!log_) throw std::runtime_error("cannot write " + log_path.string());
        handle_ = dlopen("libngspice.so.0", RTLD_NOW);
        if (!handle_) throw std::runtime_error(std::string("cannot open libngspice: ") + dlerror());
        auto init = reinterpret_cast<decltype(&ngSpice_Init)>(symbol("ngSpice_Init"));
        command_ = reinterpret_cast<decltype(&ngSpice_Command)>(symbol("ngSpice_Command"));
        vector_ = reinterpret_cast<decltype(&ngGet_Vec_Info)>(symbol("ngGet_Vec_Info"));
        init(&Spice::on_text, nullptr, &Spice::on_exit, nullptr, nullptr, nullptr, this);
    }

    ~Spice() {
        if (handle_) dlclose(handle_);
    }

    void run(const std::string& line) {
        std::size_t mark = text_.size();
        log_ << "> " << line << "\n";
        if (command_(const_cast<char*>(line.c_str())) != 0 || exited_)
            throw std::runtime_error("ngspice refused '" + line + "'");
        std::string error = first_error_line(text_.substr(mark));
        if (!error.empty()) throw std::runtime_error("ngspice, after '" + line + "': " + error);
    }

    std::vector<double> vector(const std::string& name) {
        pvector_info info = vector_(const_cast<char*>(name.c_str()));
        if (!info || !info->v_realdata || info->v_length < 1) throw std::runtime_error("ngspice has no vector " + name);
        return std::vector<double>(info->v_realdata, info->v_realdata + info->v_length);
    }

    double value(const std::string& name) {
        auto values = vector(name);
        if (values.size() != 1 || !std::isfinite(values[0])) throw std::runtime_error("ngspice: " + name + " is not one number");
        return values[0];
    }

private:
    void* symbol(const char* name) {
        void* address = dlsym(handle_, name);
        if (!address) throw std::runtime_error(std::string("libngspice has no ") + name);
        return address;
    }

    static int on_text(char* text, int, void* self) {
        auto* spice = static_cast<Spice*>(self);
        std::string line = text;
        for (const char* stream : {"stdout ", "stderr "})
            if (line.rfind(stream, 0) == 0) line = line.substr(7);
        spice->text_ += line + "\n";
        spice->log_ << line << "\n";
        return 0;
    }

    static int on_exit(int, NG_BOOL, NG_BOOL, int, void* self) {
        static_cast<Spice*>(self)->exited_ = true;
        return 0;
    }

    std::ofstream log_;
    std::string text_;
    bool exited_ = false;
    void* handle_ = nullptr;
    decltype(&ngSpice_Command) command_ = nullptr;
    decltype(&ngGet_Vec_Info) vector_ = nullptr;
};

struct Setup {
    fs::path root, dir;
    std::string corner = "typical";
    unsigned long seed = 0;
    double vdd = 1.8;
};

// Clock phase of each slicer, as wired in rx_top
const char* const slicer_clocks[slicer_count] = {"ck0b", "ck0b", "ck0b", "ck180b", "ck180b", "ck180b", "ck90b", "ck270b"};

// One decision of one slicer, with its trace timed from its own clock edge
struct Sample {
    Trace trace;
    int decision = 0;
};

class Bench {
public:
    Bench(const Setup& setup, Spice& spice) : setup_(setup), spice_(spice), ramp_log_(setup.dir / "ramps.txt") {
        if (!ramp_log_) throw std::runtime_error("cannot write the ramp log");
    }

    void set_mode(bool calibrating) {
        spice_.run("alter vcal dc = " + number(calibrating ? setup_.vdd : 0));
        centre_probe();
    }

    void set_codes(const std::vector<int>& codes) {
        for (int n = 0; n < slicer_count; ++n) {
            int bits = trim_bits(codes[n]);
            for (int bit = 0; bit < 6; ++bit)
                spice_.run("alter vt" + std::to_string(n) + "_" + std::to_string(bit) + " dc = " +
                           number((bits >> bit) & 1 ? setup_.vdd : 0));
        }
    }

    // Eye-node differential with the probe at its centre
    double centre() const { return centre_eye_; }

    // The probe holds the eye nodes through the operating point and the first
    // clock cycle, then ramps them at rate volts a nanosecond, and every slicer
    // decides once a nanosecond on its own phase. The input of a decision is
    // the eye-node differential averaged over the clock period about it, which
    // leaves out the slicers' kicks and keeps the static level that the CTLE
    // and the probe set. Decisions whose period reaches past either end of the
    // ramp are dropped, so the ramp runs half a period beyond from and to.
    std::vector<std::vector<Sample>> ramp(double from, double to, double rate) {
        double extra = rate * 0.5, first = from - extra, last = to + extra;
        double start = 1.0e-9, rise = std::max((last - first) / rate * 1e-9, 1e-9);
        double stop = start + rise + decision_window;
        set_probe(first, last, start, rise);
        spice_.run("tran 2p " + number(stop) + " 0 20p");
        cycles_ += static_cast<int>(std::lround(stop * 1e9));

        auto time = spice_.vector("time");
        if (std::fabs(time.back() - stop) > 1e-12) throw std::runtime_error("transient stopped early");
        auto ep = spice_.vector("ep"), en = spice_.vector("en");
        Trace eye{0, time, std::vector<double>(time.size())};
        for (std::size_t i = 0; i < time.size(); ++i) eye.regen[i] = ep[i] - en[i];

        std::vector<std::vector<Sample>> samples(slicer_count);
        for (int n = 0; n < slicer_count; ++n) {
            std::string name = std::string("xs_") + slicer_names[n];
            auto clock = spice_.vector(slicer_clocks[n]);
            auto p = spice_.vector(name + ".regen_p"), q = spice_.vector(name + ".regen_n");
            if (clock.size() != time.size() || p.size() != time.size() || q.size() != time.size())
                throw std::runtime_error("ragged vectors for " + name);

            // every rising clock edge that leaves room for a decision
            for (std::size_t i = 1; i < time.size(); ++i) {
                if (!(clock[i - 1] < setup_.vdd / 2 && clock[i] >= setup_.vdd / 2)) continue;
                double edge = time[i - 1] + (time[i] - time[i - 1]) * (setup_.vdd / 2 - clock[i - 1]) / (clock[i] - clock[i - 1]);
                if (edge - 0.5e-9 < start || edge + 0.5e-9 > start + rise) continue;
                Sample sample;
                sample.trace.input = trace_mean(eye, edge + aperture - 0.5e-9, edge + aperture + 0.5e-9);
                for (std::size_t j = i - 1; j < time.size() && time[j] <= edge + decision_window; ++j) {
                    sample.trace.time.push_back(time[j] - edge);
                    sample.trace.regen.push_back(q[j] - p[j]);
                }
                sample.decision = decision(sample.trace, settled_level, name);
                samples[n].push_back(std::move(sample));
            }
            if (samples[n].size() < 2) throw std::runtime_error("too few decisions from " + name);
            ramp_log_ << name << " " << samples[n].front().trace.input * 1e3 << " to " << samples[n].back().trace.input * 1e3 << " mV:";
            for (const auto& sample : samples[n]) ramp_log_ << sample.decision;
            ramp_log_ << "\n";
        }
        spice_.run("destroy all");
        return samples;
    }

    // Switching point of every active slicer at its code. Each ramp covers the
    // predicted points with a margin, and another ramp follows beyond the end
    // that a slicer has not crossed yet.
    std::vector<double> switching_points(const std::vector<bool>& active, const std::vector<double>& predicted,
                                         double window, double rate) {
        double low = INFINITY, high = -INFINITY;
        for (int n = 0; n < slicer_count; ++n)
            if (active[n]) {
                low = std::min(low, predicted[n] - window);
                high = std::max(high, predicted[n] + window);
            }
        if (!(low < high)) throw std::runtime_error("no active slicer to sweep");

        // every slicer's decisions from all ramps of this call, so that a point
        // in the seam between two ramps is found
        std::vector<double> points(slicer_count, NAN);
        std::vector<std::vector<Sample>> samples(slicer_count);
        double reached_low = low, reached_high = high;
        for (int round = 0; round < ramp_limit; ++round) {
            if (std::fabs(low - centre_eye_) > probe_reach || std::fabs(high - centre_eye_) > probe_reach) break;
            auto more = ramp(low, high, rate);
            bool need_lower = false, need_higher = false;
            for (int n = 0; n < slicer_count; ++n) {
                if (!active[n] || !std::isnan(points[n])) continue;
                samples[n].insert(samples[n].end(), more[n].begin(), more[n].end());
                std::vector<double> inputs;
                std::vector<int> decisions;
                for (const auto& sample : samples[n]) {
                    inputs.push_back(sample.trace.input);
                    decisions.push_back(sample.decision);
                }
                std::size_t below = 0, above = 0;
                if (bracket(inputs, decisions, below, above))
                    points[n] = read_out(samples[n][below].trace, samples[n][above].trace, n, rate);
                else if (decisions.front() == 1)
                    need_lower = true;
                else
                    need_higher = true;
            }
            if (!need_lower && !need_higher) return points;

            // next ramp beyond what has been covered, overlapping it by one cycle
            reached_low = std::min(reached_low, low);
            reached_high = std::max(reached_high, high);
            double span = high - low;
            if (need_lower) {
                high = reached_low + rate * 1e-3;
                low = high - span;
            } else {
                low = reached_high - rate * 1e-3;
                high = low + span;
            }
        }
        std::string missing;
        for (int n = 0; n < slicer_count; ++n)
            if (active[n] && std::isnan(points[n])) missing += std::string(" ") + slicer_names[n];
        throw std::runtime_error("no switching point within reach of the eye probe for" + missing);
    }

    int cycles() const { return cycles_; }

private:
    // whether the two traces reach opposite signs inside the read-out range
    static bool parted(const Trace& low, const Trace& high) {
        for (double t : low.time) {
            double a = trace_at(low, t), b = trace_at(high, t), larger = std::max(std::fabs(a), std::fabs(b));
            if (larger < readout_level) continue;
            if (a < 0 && b > 0) return true;
            if (larger > 4 * readout_level) return false;
        }
        return false;
    }

    // A wide pair can leave one trace saturated before the other changes sign.
    // That slicer then gets a ramp of its own across the pair at a quarter of
    // the rate, reaching one of its decisions beyond each end.
    double read_out(const Trace& low, const Trace& high, int slicer, double rate) {
        if (rate <= fine_rate || parted(low, high)) return switching_point(low, high, readout_level, settled_level);
        double margin = rate / 4 + 1e-3;
        auto samples = ramp(low.input - margin, high.input + margin, rate / 4);
        std::vector<double> inputs;
        std::vector<int> decisions;
        for (const auto& sample : samples[slicer]) {
            inputs.push_back(sample.trace.input);
            decisions.push_back(sample.decision);
        }
        std::size_t below = 0, above = 0;
        if (!bracket(inputs, decisions, below, above)) {
            std::ostringstream text;
            text << "slicer " << slicer_names[slicer] << " switched between " << low.input * 1e3 << " and "
                 << high.input * 1e3 << " mV on one ramp but not on a slower one (mV:decision";
            for (std::size_t i = 0; i < inputs.size(); ++i) text << " " << inputs[i] * 1e3 << ":" << decisions[i];
            text << ")";
            throw std::runtime_error(text.str());
        }
        return switching_point(samples[slicer][below].trace, samples[slicer][above].trace, readout_level, settled_level);
    }

public:

private:
    static std::string number(double value) {
        char text[32];
        std::snprintf(text, sizeof text, "%.9g", value);
        return text;
    }

    void set_probe(double from, double to, double start, double rise) {
        double first = (from - centre_eye_) / (2 * probe_gain_), last = (to - centre_eye_) / (2 * probe_gain_);
        spice_.run("alter @vprobep[pulse] = [ " + number(centre_p_ + first) + " " + number(centre_p_ + last) + " " +
                   number(start) + " " + number(rise) + " 1n 1 2 ]");
        spice_.run("alter @vproben[pulse] = [ " + number(centre_n_ - first) + " " + number(centre_n_ - last) + " " +
                   number(start) + " " + number(rise) + " 1n 1 2 ]");
    }

    void hold_probe(double p, double n) {
        spice_.run("alter @vprobep[pulse] = [ " + number(p) + " " + number(p) + " 1n 1n 1n 1 2 ]");
        spice_.run("alter @vproben[pulse] = [ " + number(n) + " " + number(n) + " 1n 1n 1n 1 2 ]");
    }

    // The probe sources sit at the eye nodes' own levels, so they carry no
    // current at the centre. A second pass leaves about 2 % of the first
    // correction, which is common mode and far below a microvolt differential.
    void centre_probe() {
        for (int pass = 0; pass < 2; ++pass) {
            spice_.run("op");
            double p = spice_.value("ep"), n = spice_.value("en");
            spice_.run("destroy all");
            if (pass == 1) centre_eye_ = p - n;
            centre_p_ = p;
            centre_n_ = n;
            hold_probe(centre_p_, centre_n_);
        }
        if (probe_gain_ > 0) return;

        // gain from probe drive to eye-node differential, once
        const double drive = 0.5;
        hold_probe(centre_p_ + drive, centre_n_ - drive);
        spice_.run("op");
        double moved = spice_.value("ep") - spice_.value("en") - centre_eye_;
        spice_.run("destroy all");
        hold_probe(centre_p_, centre_n_);
        probe_gain_ = moved / (2 * drive);
        if (!(probe_gain_ > 1e-3 && probe_gain_ < 0.1)) throw std::runtime_error("the eye probe does not reach the eye nodes");
    }

    const Setup& setup_;
    Spice& spice_;
    double centre_p_ = 0, centre_n_ = 0, centre_eye_ = 0, probe_gain_ = 0;
    int cycles_ = 0;
    std::ofstream ramp_log_;
};

// Models and cells: signoff's files when it runs us, else our own corner file
// with mismatch switched on and the seed set
void write_deck(const Setup& setup, const fs::path& deck) {
    fs::path header = setup.dir / "offset_header.spice", cells = setup.dir / "offset_cells.spice";
    const char* signoff_header = std::getenv("SIGNOFF_HEADER");
    const char* signoff_netlist = std::getenv("SIGNOFF_NETLIST");

    if (signoff_header && *signoff_header) {
        header = signoff_header;
    } else {
        const char* pdk = std::getenv("PDK_ROOT");
        if (!pdk) throw std::runtime_error("PDK_ROOT is not set");
        std::string text = read_text((setup.root / "benches/corners" / (setup.corner + ".spice")).string());
        for (std::size_t at; (at = text.find("$PDK_ROOT")) != std::string::npos;) text.replace(at, 9, pdk);
        if (setup.seed > 0) {
            std::size_t at = text.find("MC_MM_SWITCH=0");
            if (at == std::string::npos) throw std::runtime_error("corner file has no MC_MM_SWITCH=0");
            text.replace(at, 14, "MC_MM_SWITCH=1");
            text += ".option seed=" + std::to_string(setup.seed) + "\n";
        }
        write_file(header, text);
    }

    std::string cell_text;
    if (signoff_netlist && *signoff_netlist) {
        cell_text = read_text(signoff_netlist) + read_text((setup.root / "spice/afe.sp").string());
    } else {
        std::vector<fs::path> files;
        for (const auto& entry : fs::directory_iterator(setup.root / "spice"))
            if (entry.path().extension() == ".sp") files.push_back(entry.path());
        std::sort(files.begin(), files.end());
        for (const auto& file : files) cell_text += read_text(file.string());
    }
    write_file(cells, cell_text);

    std::string bench = read_text((setup.root / "offset/bench.sp").string());
    std::size_t first_line = bench.find('\n');
    std::ostringstream text;
    text << bench.substr(0, first_line + 1) << ".include " << header.string() << "\n.include " << cells.string() << "\n"
         << bench.substr(first_line + 1) << ".end\n";
    write_file(deck, text.str());
}

std::string run_harness(const Setup& setup, const HarnessInput& input) {
    fs::path harness = setup.root / "build/bin/offset_harness";
    if (!fs::is_regular_file(harness)) throw std::runtime_error("no " + harness.string() + ", run make offset-harness");
    fs::path in = setup.dir / "harness_in.txt", out = setup.dir / "harness_out.txt";
    fs::remove(out);
    write_file(in, format_harness_input(input));
    std::string command = "'" + harness.string() + "' '" + in.string() + "' > '" + out.string() + "' 2>&1";
    if (std::system(command.c_str()) != 0)
        throw std::runtime_error("calibration harness failed, see " + out.string());
    return read_text(out.string());
}

}  // namespace

int main(int argc, char** argv) {
    try {
        Setup setup;
        setup.root = fs::current_path();
        const char* dir = std::getenv("SIGNOFF_DIR");
        const char* corner = std::getenv("SIGNOFF_CORNER");
        const char* seed = std::getenv("SIGNOFF_SEED");
        const char* vdd = std::getenv("SIGNOFF_VDD");
        if (corner && *corner) setup.corner = corner;
        if (seed && *seed) setup.seed = std::stoul(seed);
        setup.dir = dir && *dir ? dir : "";
        for (int i = 1; i + 1 < argc; i += 2) {
            std::string option = argv[i];
            if (option == "--corner") setup.corner = argv[i + 1];
            else if (option == "--seed") setup.seed = std::stoul(argv[i + 1]);
            else if (option == "--dir") setup.dir = argv[i + 1];
            else throw std::runtime_error("usage: offsetbench [--corner NAME] [--seed N] [--dir FOLDER]");
        }
        if (argc % 2 == 0) throw std::runtime_error("usage: offsetbench [--corner NAME] [--seed N] [--dir FOLDER]");
        if (vdd && *vdd) {
            setup.vdd = std::stod(vdd);
        } else {
            std::map<std::string, double> supply = {{"typical", 1.8}, {"slow", 1.71}, {"slow_cold", 1.71}, {"fast", 1.89}};
            if (!supply.count(setup.corner)) throw std::runtime_error("unknown corner " + setup.corner);
            setup.vdd = supply[setup.corner];
        }
        if (setup.dir.empty()) setup.dir = "build/offset/" + setup.corner + "_seed" + std::to_string(setup.seed);
        setup.dir = fs::absolute(setup.dir);
        fs::create_directories(setup.dir);

        fs::path deck = setup.dir / "offset.sp";
        write_deck(setup, deck);
        Spice spice(setup.dir / "ngspice.log");
        spice.run("set num_threads=1");
        spice.run("source " + deck.string());
        std::string saved = "save ep en ck0b ck90b ck180b ck270b";
        for (const char* name : slicer_names) saved += std::string(" xs_") + name + ".regen_p xs_" + name + ".regen_n";
        spice.run(saved);
        Bench bench(setup, spice);
        std::vector<bool> all(slicer_count, true);

        // Calibration mode: code 0, then both full-scale codes. The first full-scale
        // ramp is placed from the typical step and the second from the first.
        bench.set_mode(true);
        double dummy_eye = bench.centre();
        std::vector<double> predicted(slicer_count, dummy_eye);
        bench.set_codes(std::vector<int>(slicer_count, 0));
        auto at_zero = bench.switching_points(all, predicted, 40e-3, 16e-3);
        for (int n = 0; n < slicer_count; ++n) predicted[n] = at_zero[n] + nominal_step * full_scale;
        bench.set_codes(std::vector<int>(slicer_count, full_scale));
        auto at_top = bench.switching_points(all, predicted, 10e-3, 16e-3);
        for (int n = 0; n < slicer_count; ++n) predicted[n] = 2 * at_zero[n] - at_top[n];
        bench.set_codes(std::vector<int>(slicer_count, -full_scale));
        auto at_bottom = bench.switching_points(all, predicted, 10e-3, 16e-3);

        std::vector<TrimModel> models(slicer_count);
        for (int n = 0; n < slicer_count; ++n) {
            models[n].points[0] = dummy_eye - at_zero[n];
            models[n].points[full_scale] = dummy_eye - at_top[n];
            models[n].points[-full_scale] = dummy_eye - at_bottom[n];
        }

        // The two codes either side of each slicer's zero, measured closely because
        // the calibration's last steps decide between them. A pair that turns out
        // not to straddle zero moves one code and is measured again.
        std::vector<int> below(slicer_count);
        for (int n = 0; n < slicer_count; ++n) {
            int code = -full_scale;
            while (code < full_scale && models[n].at(code + 1) > 0) ++code;
            below[n] = code;
        }
        std::vector<bool> pending(slicer_count, true);
        for (int round = 0; round < 4 && std::count(pending.begin(), pending.end(), true) > 0; ++round) {
            for (int side = 0; side < 2; ++side) {
                std::vector<int> codes(slicer_count);
                std::vector<bool> active(slicer_count);
                for (int n = 0; n < slicer_count; ++n) {
                    codes[n] = std::clamp(below[n] + side, -full_scale, full_scale);
                    active[n] = pending[n] && below[n] + side == codes[n] && !models[n].points.count(codes[n]);
                    predicted[n] = dummy_eye - models[n].at(codes[n]);
                }
                if (std::count(active.begin(), active.end(), true) == 0) continue;
                bench.set_codes(codes);
                auto points = bench.switching_points(active, predicted, 3e-3, 2e-3);
                for (int n = 0; n < slicer_count; ++n)
                    if (active[n]) models[n].points[codes[n]] = dummy_eye - points[n];
            }
            for (int n = 0; n < slicer_count; ++n) {
                if (!pending[n]) continue;
                bool low_ok = below[n] < -full_scale || models[n].at(below[n]) > 0;
                bool high_ok = below[n] + 1 > full_scale || models[n].at(below[n] + 1) <= 0;
                if (low_ok && high_ok) pending[n] = false;
                else below[n] += low_ok ? 1 : -1;
            }
        }
        double measure_seconds = cpu_seconds();

        // the logic's calibration on these models
        HarnessInput input;
        input.noise = stated_noise;
        input.seed = setup.seed;
        for (int n = 0; n < slicer_count; ++n) input.models[n] = models[n];
        Calibration calibration = parse_calibration(run_harness(setup, input));

        // normal operation with the logic's trims, zero differential at the pads
        bench.set_mode(false);
        double signal_eye = bench.centre();
        std::vector<int> trims(slicer_count);
        for (int n = 0; n < slicer_count; ++n) {
            trims[n] = signed_code(calibration.trims[n]);
            predicted[n] = dummy_eye - input.models[n].at(trims[n]);
        }
        bench.set_codes(trims);
        auto trimmed = bench.switching_points(all, predicted, 6e-3, 3e-3);

        std::vector<SlicerFigures> figures(slicer_count);
        for (int n = 0; n < slicer_count; ++n) {
            figures[n].residual = signal_eye - trimmed[n];
            figures[n].trim_up = at_top[n] - at_zero[n];
            figures[n].trim_down = at_zero[n] - at_bottom[n];
        }

        std::printf("dummy_eye_mv = %.3f\n", dummy_eye * 1e3);
        std::printf("signal_eye_mv = %.3f\n", signal_eye * 1e3);
        for (int n = 0; n < slicer_count; ++n) {
            const char* name = slicer_names[n];
            std::printf("cal_offset_%s_mv = %.3f\n", name, input.models[n].at(0) * 1e3);
            std::printf("trim_up_%s_mv = %.3f\n", name, figures[n].trim_up * 1e3);
            std::printf("trim_down_%s_mv = %.3f\n", name, figures[n].trim_down * 1e3);
            std::printf("trim_code_%s = %d\n", name, trims[n]);
            std::printf("trim_code_noiseless_%s = %d\n", name, below[n] >= 0 ? below[n] : below[n] + 1);
            std::printf("residual_%s_mv = %.3f\n", name, figures[n].residual * 1e3);
        }
        std::printf("cal_status = %d\n", calibration.status);
        std::printf("cal_flagged = %d\n", calibration.flagged);
        std::printf("cal_cycles = %ld\n", calibration.cycles);
        std::printf("clock_cycles = %d\n", bench.cycles());
        std::printf("measure_cpu_s = %.1f\n", measure_seconds);
        std::printf("cpu_s = %.1f\n", cpu_seconds());
        std::printf("residual_mv = %.3f\n", worst_residual(figures) * 1e3);
        std::printf("trim_range_mv = %.3f\n", smallest_trim_range(figures) * 1e3);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "offsetbench: %s\n", error.what());
        return 1;
    }
}
