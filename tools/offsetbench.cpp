// Offset bench: slicers and CTLE pairs under mismatch, the logic's calibration, the residual
#include <dlfcn.h>
#include <ngspice/sharedspice.h>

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
#include "cpu_time.hpp"
#include "spice.hpp"

namespace fs = std::filesystem;
using namespace jaspra;
using namespace jaspra::offset;

namespace {

// A decision is read 450 ps after its clock edge, just before the clock falls.
// It counts from a 0.15 V split of the regeneration nodes, which grows on and
// never turns back. A smaller split at that time is a decision within
// microvolts of the switching point, so its input is taken as the point.
constexpr double decision_window = 0.45e-9;

// A decision is centred 25 ps after its clock edge, about the middle of the
// integration. On a 16 mV/ns ramp the eye nodes move 0.4 mV in that time,
// which would otherwise be a bias.
constexpr double aperture = 25e-12;
constexpr double readout_level = 0.05;
constexpr double settled_level = 0.15;
constexpr double probe_resistor = 20e3;
constexpr double stated_noise = 1.5e-3;
constexpr int ramp_limit = 12;
constexpr double probe_reach = 0.25;
constexpr double run_limit = 1e-6;

// Trim step at each corner in this bench, about 9 % below the slicer bench's
// mean step because the eight slicers kick the shared eye nodes. It only
// places the full-scale ramps.
double nominal_step(const std::string& corner) {
    static const std::map<std::string, double> steps = {
        {"typical", 2.17e-3}, {"slow", 2.0e-3}, {"slow_cold", 1.45e-3}, {"fast", 2.45e-3}};
    auto found = steps.find(corner);
    if (found == steps.end()) throw std::runtime_error("no trim step known for corner " + corner);
    return found->second;
}

// Ramps in volts a second, half-widths of their windows in volts. The other
// slicers flip between the two decisions of a pair, and their kicks move the
// read-out by a millivolt or two at 16 mV/ns and up to 3.5 mV at 32 mV/ns.
// The codes near zero and the residual therefore get slower ramps.
constexpr double coarse_rate = 16e6;
constexpr double near_rate = 8e6;
constexpr double residual_rate = 4e6;
constexpr double first_window = 28e-3;
constexpr double full_scale_window = 4e-3;
constexpr double near_window = 3e-3;
constexpr double residual_window = 3e-3;

// After cal_en changes, the tails in the CTLE settle for a nanosecond
// before a decision counts. After a trim change every slicer first makes one
// decision that does not count, because the one it is making at the halt
// sees its trim lines switch. The unselected lines keep creeping up for tens
// of nanoseconds after that, which no wait here covers.
constexpr double mode_settle = 1.0e-9;
constexpr double code_settle = 0.4e-9;

// The transient starts from the operating point at the first ramp's level.
// The first decision of each slicer has no residue of an earlier one, so
// periods that start before this do not count.
constexpr double opening = 0.6e-9;

// Halts come this long after the end of a decision's averaging period, which
// is placed from clock edges that can lie a few picoseconds off
constexpr double halt_margin = 20e-12;

double cpu_seconds() { return own_cpu_seconds() + child_cpu_seconds(); }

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

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

// The whole sample runs as one transient. It halts whenever the open slicers
// have each made one more decision, the program reads the decisions, and at
// the end of a sweep it alters the trims, cal_en and the probe waveform ahead
// of the halt and resumes. Only the operating points that centre the probe run
// outside it.
class Bench {
public:
    Bench(const Setup& setup, Spice& spice) : setup_(setup), spice_(spice), ramp_log_(setup.dir / "ramps.txt") {
        if (!ramp_log_) throw std::runtime_error("cannot write the ramp log");
        for (int n = 0; n < slicer_count; ++n) edge_offsets_[n] = nominal_edges[n];
    }

    // Eye-node levels of both modes with the probe detached, then the probe's
    // gain with it attached. Leaves the circuit in calibration mode.
    void prepare() {
        spice_.run("alter rprobep = 1e12");
        spice_.run("alter rproben = 1e12");
        for (bool calibrating : {false, true}) {
            spice_.run("alter vcal dc = " + number(calibrating ? setup_.vdd : 0));
            spice_.run("op");
            Level& level = levels_[calibrating];
            level.p = spice_.value("ep");
            level.n = spice_.value("en");
            level.eye = level.p - level.n;
            spice_.run("destroy all");
        }
        spice_.run("alter rprobep = " + number(probe_resistor));
        spice_.run("alter rproben = " + number(probe_resistor));

        const double drive = 0.5;
        const Level& cal = levels_[true];
        write_probe({{0, cal.p + drive}, {1, cal.p + drive}}, {{0, cal.n - drive}, {1, cal.n - drive}});
        spice_.run("op");
        double moved = spice_.value("ep") - spice_.value("en") - cal.eye;
        spice_.run("destroy all");
        probe_gain_ = moved / (2 * drive);
        if (!(probe_gain_ > 1e-3 && probe_gain_ < 0.1)) throw std::runtime_error("the eye probe does not reach the eye nodes");
        calibrating_ = true;
    }

    // Eye-node differential at zero input with the probe at its centre
    double centre(bool calibrating) const { return levels_.at(calibrating).eye; }

    void set_mode(bool calibrating) {
        if (calibrating == calibrating_) return;
        spice_.run("alter vcal dc = " + number(calibrating ? setup_.vdd : 0));
        calibrating_ = calibrating;
        floor_ = std::max(floor_, mode_settle);
    }

    void set_codes(const std::vector<int>& codes) {
        for (int n = 0; n < slicer_count; ++n) {
            int bits = trim_bits(codes[n]);
            for (int bit = 0; bit < 6; ++bit) {
                double level = (bits >> bit) & 1 ? setup_.vdd : 0;
                std::string name = "vt" + std::to_string(n) + "_" + std::to_string(bit);
                if (trim_levels_.count(name) && trim_levels_[name] == level) continue;
                spice_.run("alter " + name + " dc = " + number(level));
                trim_levels_[name] = level;
                if (started_) floor_ = std::max(floor_, code_settle);
            }
        }
    }

    // Switching point of every active slicer at its code. The probe jumps so
    // that each slicer's first counted decision lies window under its
    // predicted point, and rises at rate until every slicer has read low and
    // then high, so the sweep ends with the last pair it needs. A slicer that
    // reads high from the start gets a ramp from a period below its lowest
    // decision.
    std::vector<double> switching_points(const std::vector<bool>& active, const std::vector<double>& predicted,
                                         double window, double rate) {
        std::vector<double> below(slicer_count, NAN);
        for (int n = 0; n < slicer_count; ++n)
            if (active[n]) below[n] = predicted[n] - window;
        start_segment(below, rate);

        std::vector<double> points(slicer_count, NAN);
        std::vector<std::vector<Sample>> samples(slicer_count);
        for (int lower = 0;;) {
            // Every open slicer needs one more decision before the sweep can end,
            // so the run halts when the last of them is complete. A halt costs a
            // few extra time points.
            double next = 0;
            for (int n = 0; n < slicer_count; ++n)
                if (active[n] && std::isnan(points[n])) next = std::max(next, next_completion(n));
            if (segment_.at(next) > probe_reach) break;
            advance(std::max(next + halt_margin, now_ + 1e-12));
            collect(active, samples);

            bool need_lower = false;
            std::fill(below.begin(), below.end(), NAN);
            for (int n = 0; n < slicer_count; ++n) {
                if (!active[n] || !std::isnan(points[n])) continue;
                std::vector<double> inputs;
                std::vector<int> decisions;
                std::vector<std::size_t> index;
                for (std::size_t i = 0; i < samples[n].size(); ++i) {
                    if (samples[n][i].decision == undecided) {
                        points[n] = samples[n][i].trace.input;
                        ++metastable_;
                        break;
                    }
                    inputs.push_back(samples[n][i].trace.input);
                    decisions.push_back(samples[n][i].decision);
                    index.push_back(i);
                }
                std::size_t low = 0, high = 0;
                if (!std::isnan(points[n]) || inputs.empty()) continue;
                if (bracket(inputs, decisions, low, high)) {
                    points[n] = read_out(samples[n][index[low]].trace, samples[n][index[high]].trace);
                } else if (decisions.front() == 1) {
                    need_lower = true;
                    below[n] = *std::min_element(inputs.begin(), inputs.end()) - rate * clock_period;
                }
            }

            bool open = false;
            for (int n = 0; n < slicer_count; ++n) open = open || (active[n] && std::isnan(points[n]));
            if (!open) {
                log_sweep(active, samples);
                return points;
            }
            if (need_lower) {
                if (++lower > ramp_limit) break;
                start_segment(below, rate);
            }
        }
        log_sweep(active, samples);
        std::string missing;
        for (int n = 0; n < slicer_count; ++n)
            if (active[n] && std::isnan(points[n])) missing += std::string(" ") + slicer_names[n];
        throw std::runtime_error("no switching point within reach of the eye probe for" + missing);
    }

    double simulated() const { return now_; }
    int segments() const { return segments_; }
    int halts() const { return halts_; }
    double transient_seconds() const { return transient_seconds_; }
    int nearer_reads() const { return nearer_reads_; }
    int metastable() const { return metastable_; }

private:
    struct Level {
        double p = 0, n = 0, eye = 0;
    };
    using Waveform = std::vector<std::pair<double, double>>;

    // Clock edges at half the supply, 25 ps into the 50 ps rise of each
    // phase, until the run shows the real ones
    static constexpr double nominal_edges[slicer_count] = {0.225e-9, 0.225e-9, 0.225e-9, 0.725e-9,
                                                           0.725e-9, 0.725e-9, 0.475e-9, 0.975e-9};

    // A new segment at the present halt, or from the operating point at the
    // start of the run. The probe keeps its old line up to now, so nothing
    // moves before the jump.
    void start_segment(const std::vector<double>& below, double rate) {
        const Level& level = levels_.at(calibrating_);
        Segment segment;
        if (!started_) {
            segment = plan_jump(-jump_time, NAN, below, edge_offsets_, rate, opening, aperture);
            probe_p_.clear();
            probe_n_.clear();
        } else {
            double level_now = segment_.at(std::max(now_, segment_.start));
            segment = plan_jump(now_, level_now, below, edge_offsets_, rate, floor_, aperture);
            while (!probe_p_.empty() && probe_p_.back().first >= now_) {
                probe_p_.pop_back();
                probe_n_.pop_back();
            }
            probe_p_.push_back({now_, waveform_at(saved_p_, now_)});
            probe_n_.push_back({now_, waveform_at(saved_n_, now_)});
        }
        if (std::fabs(segment.first) > probe_reach) throw std::runtime_error("a sweep would start beyond the reach of the eye probe");
        double far = segment.start + (probe_reach - segment.first) / rate;
        for (double time : {segment.start, far}) {
            double drive = (segment.at(time) - level.eye) / (2 * probe_gain_);
            probe_p_.push_back({std::max(time, 0.0), level.p + drive});
            probe_n_.push_back({std::max(time, 0.0), level.n - drive});
        }
        write_probe(probe_p_, probe_n_);
        saved_p_ = probe_p_;
        saved_n_ = probe_n_;
        segment_ = segment;
        floor_ = 0;
        ++segments_;
    }

    // End of the averaging period of slicer n's next decision that can count
    double next_completion(int n) const {
        double edge = first_counted_edge(edge_offsets_[n], segment_.used_from, aperture);
        if (edge <= counted_[n] + clock_period / 2) edge = counted_[n] + clock_period;
        while (edge + aperture + clock_period / 2 <= now_) edge += clock_period;
        return edge + aperture + clock_period / 2;
    }

    // Every decision whose averaging period has ended by now, kept for the
    // active slicers when it counts in the present segment
    void collect(const std::vector<bool>& active, std::vector<std::vector<Sample>>& samples) {
        auto time = spice_.vector("time");
        auto ep = spice_.vector("ep"), en = spice_.vector("en");
        auto probe_p = spice_.vector("probep"), probe_n = spice_.vector("proben");
        if (ep.size() != time.size() || en.size() != time.size() || probe_p.size() != time.size() || probe_n.size() != time.size())
            throw std::runtime_error("ragged eye vectors");
        check_probe(time.back(), probe_p.back(), probe_n.back());

        Trace eye{0, time, std::vector<double>(time.size())};
        for (std::size_t i = 0; i < time.size(); ++i) eye.regen[i] = ep[i] - en[i];

        for (int n = 0; n < slicer_count; ++n) {
            std::string name = std::string("xs_") + slicer_names[n];
            auto edges = rising_edges(time, spice_.vector(slicer_clocks[n]), setup_.vdd / 2);
            if (!edges.empty()) edge_offsets_[n] = std::fmod(edges.back(), clock_period);
            std::vector<double> p, q;
            for (double edge : edges) {
                if (edge <= counted_[n]) continue;
                if (edge + aperture + clock_period / 2 > time.back()) break;
                counted_[n] = edge;
                if (!active[n] || !counts(segment_, edge, aperture)) continue;
                if (p.empty()) {
                    p = spice_.vector(name + ".regen_p");
                    q = spice_.vector(name + ".regen_n");
                    if (p.size() != time.size() || q.size() != time.size()) throw std::runtime_error("ragged vectors for " + name);
                }
                Sample sample;
                sample.trace.input = trace_mean(eye, edge + aperture - clock_period / 2, edge + aperture + clock_period / 2);
                std::size_t i = std::lower_bound(time.begin(), time.end(), edge) - time.begin();
                for (std::size_t j = i > 0 ? i - 1 : 0; j < time.size() && time[j] <= edge + decision_window; ++j) {
                    sample.trace.time.push_back(time[j] - edge);
                    sample.trace.regen.push_back(q[j] - p[j]);
                }
                if (sample.trace.time.back() < decision_window - 0.05e-9)
                    throw std::runtime_error("the run halted before a decision of " + name + " settled");
                sample.decision = classify(sample.trace, settled_level, name);
                samples[n].push_back(std::move(sample));
            }
        }
    }

    void log_sweep(const std::vector<bool>& active, const std::vector<std::vector<Sample>>& samples) {
        for (int n = 0; n < slicer_count; ++n) {
            if (!active[n]) continue;
            ramp_log_ << "xs_" << slicer_names[n] << " mV:decision";
            for (const auto& sample : samples[n]) ramp_log_ << " " << sample.trace.input * 1e3 << ":" << sample.decision;
            ramp_log_ << "\n";
        }
    }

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
    // switching_point() then takes the nearer decision's own input, which lies
    // within a tenth or so of the pair's spacing of the switching point.
    double read_out(const Trace& low, const Trace& high) {
        if (!parted(low, high)) ++nearer_reads_;
        return switching_point(low, high, readout_level, settled_level);
    }

    static double waveform_at(const Waveform& points, double time) {
        if (points.empty()) throw std::runtime_error("empty probe waveform");
        if (time <= points.front().first) return points.front().second;
        for (std::size_t i = 1; i < points.size(); ++i)
            if (time <= points[i].first) {
                auto [t0, v0] = points[i - 1];
                auto [t1, v1] = points[i];
                return t1 > t0 ? v0 + (v1 - v0) * (time - t0) / (t1 - t0) : v1;
            }
        return points.back().second;
    }

    void write_probe(const Waveform& p, const Waveform& n) {
        for (auto [name, points] : {std::pair{"vprobep", &p}, std::pair{"vproben", &n}}) {
            std::string text = "alter @" + std::string(name) + "[pwl] = [";
            for (auto [time, volts] : *points) text += " " + number(time) + " " + number(volts);
            if (points->size() == 1) text += " 1 " + number(points->front().second);
            spice_.run(text + " ]");
        }
    }

    // Runs the transient on to stop, starting it on the first call. ngspice
    // reports the first halt as "Too many iterations without convergence" and
    // the later ones as a pause, though the run goes on unharmed from each, so
    // we judge the halt by the time vector alone.
    void advance(double stop) {
        double cpu_before = cpu_seconds();
        spice_.run("delete all");
        spice_.run("stop when time > " + number(stop));
        if (!started_) {
            spice_.run("tran 2p " + number(run_limit) + " 0 20p");
            started_ = true;
        } else {
            spice_.run("resume");
        }
        auto time = spice_.vector("time");
        if (time.back() < stop || time.back() >= run_limit || time.size() <= points_)
            throw std::runtime_error("the transient did not halt at " + number(stop));
        for (std::size_t i = points_ > 0 ? points_ : 1; i < time.size(); ++i)
            if (!(time[i] > time[i - 1])) throw std::runtime_error("the transient restarted or ran backwards");
        points_ = time.size();
        now_ = time.back();
        ++halts_;
        transient_seconds_ += cpu_seconds() - cpu_before;
    }

    // The probe must have followed the waveform that was written for it
    void check_probe(double time, double p, double n) const {
        if (std::fabs(p - waveform_at(saved_p_, time)) > 1e-6 || std::fabs(n - waveform_at(saved_n_, time)) > 1e-6)
            throw std::runtime_error("the eye probe did not follow its waveform");
    }

    const Setup& setup_;
    Spice& spice_;
    std::map<bool, Level> levels_;
    std::map<std::string, double> trim_levels_;
    Waveform probe_p_, probe_n_, saved_p_, saved_n_;
    Segment segment_;
    std::vector<double> edge_offsets_ = std::vector<double>(slicer_count);
    std::vector<double> counted_ = std::vector<double>(slicer_count, -1);
    bool calibrating_ = true, started_ = false;
    double probe_gain_ = 0, now_ = 0, floor_ = 0, transient_seconds_ = 0;
    std::size_t points_ = 0;
    int segments_ = 0, halts_ = 0, nearer_reads_ = 0, metastable_ = 0;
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
        // afe only where the sign-off netlist lacks it, because a drawn afe comes in it
        cell_text = read_text(signoff_netlist);
        if (!defines_subcircuit(cell_text, "afe")) cell_text += read_text((setup.root / "spice/afe.sp").string());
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
        // The sign-off's decks and the kit's own start-up file run ngspice in
        // its HSPICE-compatible mode without model checks, so we do the same.
        // It also reads the per-instance model cards of the mismatch models
        // five to six times faster than the default mode.
        spice.run("set num_threads=1");
        spice.run("set ngbehavior=hsa");
        spice.run("set ng_nomodcheck");
        spice.run("source " + deck.string());
        std::string saved = "save ep en probep proben ck0b ck90b ck180b ck270b";
        for (const char* name : slicer_names) saved += std::string(" xs_") + name + ".regen_p xs_" + name + ".regen_n";
        spice.run(saved);
        double netlist_seconds = cpu_seconds();

        Bench bench(setup, spice);
        bench.prepare();
        double operating_point_seconds = cpu_seconds() - netlist_seconds;
        double dummy_eye = bench.centre(true), signal_eye = bench.centre(false);
        std::vector<bool> all(slicer_count, true);

        // Calibration mode: code 0 from below the dummy pair's centre, where the
        // slicers' own offsets lie, then both full-scale codes placed from it
        bench.set_codes(std::vector<int>(slicer_count, 0));
        auto at_zero = bench.switching_points(all, std::vector<double>(slicer_count, dummy_eye), first_window, coarse_rate);
        std::vector<double> predicted(slicer_count);
        double step = nominal_step(setup.corner);
        for (int n = 0; n < slicer_count; ++n) predicted[n] = at_zero[n] + step * full_scale;
        bench.set_codes(std::vector<int>(slicer_count, full_scale));
        auto at_top = bench.switching_points(all, predicted, full_scale_window, coarse_rate);
        for (int n = 0; n < slicer_count; ++n) predicted[n] = 2 * at_zero[n] - at_top[n];
        bench.set_codes(std::vector<int>(slicer_count, -full_scale));
        auto at_bottom = bench.switching_points(all, predicted, full_scale_window, coarse_rate);

        std::vector<TrimModel> models(slicer_count);
        for (int n = 0; n < slicer_count; ++n) {
            models[n].points[0] = dummy_eye - at_zero[n];
            models[n].points[full_scale] = dummy_eye - at_top[n];
            models[n].points[-full_scale] = dummy_eye - at_bottom[n];
        }

        // The code next to each slicer's zero, measured closely because the
        // calibration's last steps decide about it
        std::vector<int> codes(slicer_count, 0);
        std::vector<bool> near(slicer_count, false);
        for (int n = 0; n < slicer_count; ++n) {
            int code = code_near_zero(models[n]);
            if (code > full_scale) continue;
            codes[n] = code;
            near[n] = true;
            predicted[n] = dummy_eye - models[n].at(code);
        }
        if (std::count(near.begin(), near.end(), true) > 0) {
            bench.set_codes(codes);
            auto points = bench.switching_points(near, predicted, near_window, near_rate);
            for (int n = 0; n < slicer_count; ++n)
                if (near[n]) models[n].points[codes[n]] = dummy_eye - points[n];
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
        std::vector<int> trims(slicer_count);
        for (int n = 0; n < slicer_count; ++n) {
            trims[n] = signed_code(calibration.trims[n]);
            predicted[n] = dummy_eye - input.models[n].at(trims[n]);
        }
        bench.set_codes(trims);
        auto trimmed = bench.switching_points(all, predicted, residual_window, residual_rate);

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
            std::printf("trim_code_noiseless_%s = %d\n", name, noiseless_code(input.models[n]));
            std::printf("residual_%s_mv = %.3f\n", name, figures[n].residual * 1e3);
        }
        std::printf("cal_status = %d\n", calibration.status);
        std::printf("cal_flagged = %d\n", calibration.flagged);
        std::printf("cal_cycles = %ld\n", calibration.cycles);
        std::printf("clock_cycles = %.0f\n", bench.simulated() / clock_period);
        std::printf("segments = %d\n", bench.segments());
        std::printf("halts = %d\n", bench.halts());
        std::printf("nearer_reads = %d\n", bench.nearer_reads());
        std::printf("metastable_reads = %d\n", bench.metastable());
        std::printf("netlist_cpu_s = %.1f\n", netlist_seconds);
        std::printf("operating_point_cpu_s = %.1f\n", operating_point_seconds);
        std::printf("transient_cpu_s = %.1f\n", bench.transient_seconds());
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
