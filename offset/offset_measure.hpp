// Switching points, trim models and worst-case figures of the offset bench
#pragma once
#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace jaspra::offset {

constexpr int slicer_count = 8;
constexpr int full_scale = 31;
inline const char* const slicer_names[slicer_count] = {"u0", "m0", "l0", "u180", "m180", "l180", "e90", "e270"};

// One slicer in one transient: the eye-node differential it saw at its clock
// edge, and the differential of its regeneration nodes (regen_n - regen_p,
// positive for a high decision) against time after that edge
struct Trace {
    double input = 0;
    std::vector<double> time;
    std::vector<double> regen;
};

inline void check_trace(const Trace& trace, const std::string& what) {
    if (trace.time.size() < 2 || trace.time.size() != trace.regen.size())
        throw std::runtime_error(what + ": empty or ragged trace");
    if (!std::isfinite(trace.input)) throw std::runtime_error(what + ": input is not a number");
    for (std::size_t i = 0; i < trace.time.size(); ++i) {
        if (!std::isfinite(trace.time[i]) || !std::isfinite(trace.regen[i]))
            throw std::runtime_error(what + ": trace holds a value that is not a number");
        if (i > 0 && trace.time[i] < trace.time[i - 1]) throw std::runtime_error(what + ": time runs backwards");
    }
}

inline double trace_at(const Trace& trace, double t) {
    const auto& time = trace.time;
    if (t <= time.front()) return trace.regen.front();
    if (t >= time.back()) return trace.regen.back();
    std::size_t i = std::upper_bound(time.begin(), time.end(), t) - time.begin();
    double span = time[i] - time[i - 1];
    if (span <= 0) return trace.regen[i];
    return trace.regen[i - 1] + (trace.regen[i] - trace.regen[i - 1]) * (t - time[i - 1]) / span;
}

// Time-weighted mean over [from, to], which must lie inside the trace
inline double trace_mean(const Trace& trace, double from, double to) {
    check_trace(trace, "mean");
    if (!(from < to) || from < trace.time.front() || to > trace.time.back())
        throw std::runtime_error("mean: window outside the trace");
    double area = 0, last_time = from, last_value = trace_at(trace, from);
    for (std::size_t i = 0; i <= trace.time.size(); ++i) {
        double t = i < trace.time.size() ? trace.time[i] : to;
        if (t <= from) continue;
        if (t > to) t = to;
        double value = trace_at(trace, t);
        area += (t - last_time) * (value + last_value) / 2;
        last_time = t;
        last_value = value;
        if (t >= to) break;
    }
    return area / (to - from);
}

constexpr int undecided = -1;

// 1 or 0 when the regeneration nodes are driven apart by settled at the end
// of the trace, else undecided: a decision that slow lies within microvolts of
// its switching point
inline int classify(const Trace& trace, double settled, const std::string& what) {
    check_trace(trace, what);
    double last = trace.regen.back();
    if (std::fabs(last) < settled) return undecided;
    return last > 0 ? 1 : 0;
}

// A decision needs the regeneration nodes driven well apart by the end of the run
inline int decision(const Trace& trace, double settled, const std::string& what) {
    check_trace(trace, what);
    double last = trace.regen.back();
    if (std::fabs(last) < settled) {
        std::ostringstream text;
        text << what << ": undecided, regeneration nodes only " << last * 1e3 << " mV apart at the end";
        throw std::runtime_error(text.str());
    }
    return last > 0 ? 1 : 0;
}

// Switching point between a low decision and a high one.
// While both regeneration differentials are still small they are linear in
// the input, so we read both at the first instant where the larger of them
// reaches level and interpolate their zero. Early in the evaluation both can
// still carry the same sign from the common-mode transient, so the read-out
// waits for opposite signs, up to four times the level. A trace that has not
// parted from zero by then lies within that transient's share, a few tenths
// of a millivolt, of the switching point, and its input is the answer.
inline double switching_point(const Trace& low, const Trace& high, double level, double settled) {
    if (decision(low, settled, "low trace") != 0 || decision(high, settled, "high trace") != 1)
        throw std::runtime_error("switching point: the traces do not bracket a decision");
    if (!(high.input > low.input)) throw std::runtime_error("switching point: inputs are not in order");

    std::vector<double> times = low.time;
    times.insert(times.end(), high.time.begin(), high.time.end());
    std::sort(times.begin(), times.end());
    for (double t : times) {
        double a = trace_at(low, t), b = trace_at(high, t);
        double larger = std::max(std::fabs(a), std::fabs(b));
        if (larger < level) continue;
        if (a < 0 && b > 0) return low.input + (high.input - low.input) * (-a) / (b - a);
        if (larger > 4 * level) return std::fabs(a) < std::fabs(b) ? low.input : high.input;
    }
    throw std::runtime_error("switching point: the traces never reach the read-out level");
}

// Adjacent pair of inputs, in input order, where the decisions go from low to
// high. Returns false when every decision is the same; throws when they go
// both ways, because a slicer that does that has no single switching point.
inline bool bracket(const std::vector<double>& inputs, const std::vector<int>& decisions, std::size_t& low,
                    std::size_t& high) {
    if (inputs.size() != decisions.size()) throw std::runtime_error("bracket: ragged inputs");
    std::vector<std::size_t> order(inputs.size());
    for (std::size_t i = 0; i < order.size(); ++i) order[i] = i;
    std::sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return inputs[a] < inputs[b]; });

    int rises = 0, falls = 0;
    for (std::size_t i = 1; i < order.size(); ++i) {
        int before = decisions[order[i - 1]], after = decisions[order[i]];
        if (before == 0 && after == 1) {
            ++rises;
            low = order[i - 1];
            high = order[i];
        } else if (before == 1 && after == 0) {
            ++falls;
        }
    }
    if (falls > 0 || rises > 1) {
        std::ostringstream text;
        text << "bracket: decisions are not monotonic in the input (mV:decision";
        for (std::size_t i : order) text << " " << inputs[i] * 1e3 << ":" << decisions[i];
        text << ")";
        throw std::runtime_error(text.str());
    }
    return rises == 1;
}

// One ramp of the eye probe inside the continuous transient, in seconds and
// volts of eye-node differential. The probe jumps to first by start and rises
// at rate from there. A decision counts when the clock period about it, over
// which its input is averaged, starts at or after used_from, when the eye
// nodes have settled after the jump. A decision whose period is still open at
// the next jump starts before that segment's used_from, so it counts in
// neither.
struct Segment {
    double start = 0, used_from = 0;
    double first = 0, rate = 0;

    double at(double time) const { return first + rate * (time - start); }
};

constexpr double clock_period = 1e-9;
constexpr double jump_time = 0.1e-9;

// The eye nodes follow the probe through the CTLE's output pole, a single
// pole of about 0.19 ns at typical. A jump over jump_time leaves a share
// tau/jump_time * (1 - exp(-jump_time/tau)) of itself at its end, and a ramp
// adds rate * tau of lag, both decaying with tau. We wait until that tail is
// under settle_tail, which is what a fixed wait of a nanosecond left after a
// 140 mV jump.
constexpr double eye_tau = 0.2e-9;
constexpr double settle_tail = 1e-3;

inline double settle_after(double jump, double rate) {
    if (!std::isfinite(jump) || !(rate >= 0)) throw std::runtime_error("settle_after: bad jump");
    double share = eye_tau / jump_time * (1 - std::exp(-jump_time / eye_tau));
    double tail = share * std::fabs(jump) + rate * eye_tau;
    return tail > settle_tail ? eye_tau * std::log(tail / settle_tail) : 0;
}

// Whether a decision at clock edge edge, averaged about edge + aperture,
// counts in the segment
inline bool counts(const Segment& segment, double edge, double aperture) {
    return edge + aperture - clock_period / 2 >= segment.used_from;
}

// First edge of a clock with edges at offset + k periods whose decision can
// count from used_from on
inline double first_counted_edge(double offset, double used_from, double aperture) {
    double earliest = used_from + clock_period / 2 - aperture;
    return offset + std::ceil((earliest - offset) / clock_period - 1e-6) * clock_period;
}

// Segment that starts at now with a jump from level_now and puts the first
// counted decision of every slicer with a finite below[n] at or under it.
// The wait after the jump is the longer of floor and what the jump needs,
// and a longer wait can move a slicer's first decision a period later, so
// the two are solved together. A level_now of NAN is a start from rest at
// the segment's own first level, where only the ramp's lag settles.
inline Segment plan_jump(double now, double level_now, const std::vector<double>& below,
                         const std::vector<double>& edge_offsets, double rate, double floor, double aperture) {
    if (below.size() != edge_offsets.size() || !(rate > 0) || !(floor >= 0) || !std::isfinite(now) || std::isinf(level_now))
        throw std::runtime_error("plan_jump: bad ramp");
    Segment segment;
    segment.start = now + jump_time;
    segment.rate = rate;
    double settle = floor;
    for (int round = 0; round < 50; ++round) {
        segment.used_from = segment.start + settle;
        segment.first = INFINITY;
        for (std::size_t n = 0; n < below.size(); ++n) {
            if (std::isnan(below[n])) continue;
            double edge = first_counted_edge(edge_offsets[n], segment.used_from, aperture);
            segment.first = std::min(segment.first, below[n] - rate * (edge + aperture - segment.start));
        }
        if (!std::isfinite(segment.first)) throw std::runtime_error("plan_jump: no slicer to place");
        double jump = std::isnan(level_now) ? 0 : segment.first - level_now;
        double need = std::max(floor, settle_after(jump, rate));
        if (need <= settle + 1e-15) return segment;
        settle = need;
    }
    throw std::runtime_error("plan_jump: the settling time does not converge");
}

// Rising crossings of level, interpolated between samples
inline std::vector<double> rising_edges(const std::vector<double>& time, const std::vector<double>& signal, double level) {
    if (time.size() != signal.size() || time.size() < 2) throw std::runtime_error("rising_edges: empty or ragged waveform");
    std::vector<double> edges;
    for (std::size_t i = 1; i < time.size(); ++i) {
        if (!std::isfinite(signal[i]) || !std::isfinite(time[i]) || time[i] < time[i - 1])
            throw std::runtime_error("rising_edges: waveform is not a number or runs backwards");
        if (signal[i - 1] < level && signal[i] >= level)
            edges.push_back(time[i - 1] + (time[i] - time[i - 1]) * (level - signal[i - 1]) / (signal[i] - signal[i - 1]));
    }
    return edges;
}

// Signed trim code: sign bit high is a positive code, which raises the switching point
inline int signed_code(int trim_bits) {
    if (trim_bits < 0 || trim_bits > 63) throw std::runtime_error("trim code out of range");
    int magnitude = trim_bits & 31;
    return (trim_bits & 32) ? magnitude : -magnitude;
}

inline int trim_bits(int code) {
    if (code < -full_scale || code > full_scale) throw std::runtime_error("signed trim code out of range");
    return code > 0 ? 32 | code : -code;
}

// Effective calibration input of one slicer (volts, positive reads high)
// against its signed trim code, linear between measured codes and flat
// beyond the outermost
struct TrimModel {
    std::map<int, double> points;

    double at(int code) const {
        if (points.empty()) throw std::runtime_error("trim model has no points");
        auto above = points.lower_bound(code);
        if (above == points.end()) return std::prev(above)->second;
        if (above->first == code || above == points.begin()) return above->second;
        auto below = std::prev(above);
        double share = double(code - below->first) / (above->first - below->first);
        return below->second + share * (above->second - below->second);
    }
};

// Code next to the zero of the calibration input that the model has not
// measured yet: of the last code that still reads high and the one above it,
// the one nearer zero, or the other when that one is measured. Returns
// full_scale + 1 when both are measured.
inline int code_near_zero(const TrimModel& model) {
    int below = -full_scale;
    while (below < full_scale && model.at(below + 1) > 0) ++below;
    int above = below + 1;
    if (model.at(below) <= 0) above = below;
    std::vector<int> order;
    if (above > full_scale || std::fabs(model.at(below)) <= std::fabs(model.at(above)))
        order = {below, above};
    else
        order = {above, below};
    for (int code : order)
        if (code >= -full_scale && code <= full_scale && !model.points.count(code)) return code;
    return full_scale + 1;
}

// Code that a noise-free search on the model ends at: the last code that
// still reads on the slicer's own side
inline int noiseless_code(const TrimModel& model) {
    int below = -full_scale;
    while (below < full_scale && model.at(below + 1) > 0) ++below;
    return below >= 0 ? below : below + 1;
}

struct SlicerFigures {
    double residual = 0;    // switching point against zero at the pads, normal operation
    double trim_up = 0;     // how far code +31 raises the switching point from code 0
    double trim_down = 0;   // how far code -31 lowers it
};

inline void check_figures(const std::vector<SlicerFigures>& slicers) {
    if (slicers.size() != slicer_count) throw std::runtime_error("figures of the wrong number of slicers");
    for (const auto& slicer : slicers)
        if (!std::isfinite(slicer.residual) || !std::isfinite(slicer.trim_up) || !std::isfinite(slicer.trim_down))
            throw std::runtime_error("a slicer figure is not a number");
}

// Largest residual offset of any slicer, as a positive number
inline double worst_residual(const std::vector<SlicerFigures>& slicers) {
    check_figures(slicers);
    double worst = 0;
    for (const auto& slicer : slicers) worst = std::max(worst, std::fabs(slicer.residual));
    return worst;
}

// Offset the trim cancels: the smaller of the two signs, over every slicer.
// A trim that moves the wrong way counts as no range at all.
inline double smallest_trim_range(const std::vector<SlicerFigures>& slicers) {
    check_figures(slicers);
    double smallest = INFINITY;
    for (const auto& slicer : slicers) smallest = std::min({smallest, slicer.trim_up, slicer.trim_down});
    return std::max(smallest, 0.0);
}

// Output of the calibration harness: one "trimN = bits" line per slicer,
// "cal_cycles = n", "cal_status = n" and "cal_flagged = n"
struct Calibration {
    int trims[slicer_count] = {};
    long cycles = 0;
    int status = 0;
    int flagged = 0;
};

inline Calibration parse_calibration(const std::string& text) {
    Calibration result;
    std::map<std::string, long> seen;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        if (line.empty() || line[0] == '#') continue;
        std::size_t equals = line.find(" = ");
        if (equals == std::string::npos) throw std::runtime_error("calibration output: unreadable line '" + line + "'");
        std::string name = line.substr(0, equals), value = line.substr(equals + 3);
        char* end = nullptr;
        long number = std::strtol(value.c_str(), &end, 10);
        if (value.empty() || *end != '\0') throw std::runtime_error("calibration output: '" + value + "' is not a whole number");
        if (seen.count(name)) throw std::runtime_error("calibration output: " + name + " given twice");
        seen[name] = number;
    }
    for (int n = 0; n < slicer_count; ++n) {
        std::string name = "trim" + std::to_string(n);
        if (!seen.count(name)) throw std::runtime_error("calibration output: no " + name);
        if (seen[name] < 0 || seen[name] > 63) throw std::runtime_error("calibration output: " + name + " out of range");
        result.trims[n] = static_cast<int>(seen[name]);
    }
    for (const char* name : {"cal_cycles", "cal_status", "cal_flagged"})
        if (!seen.count(name)) throw std::runtime_error(std::string("calibration output: no ") + name);
    result.cycles = seen["cal_cycles"];
    result.status = static_cast<int>(seen["cal_status"]);
    result.flagged = static_cast<int>(seen["cal_flagged"]);
    return result;
}

// Input of the calibration harness: "model N CODE VOLTS" for each measured
// point, "noise = VOLTS" and "seed = n"
struct HarnessInput {
    TrimModel models[slicer_count];
    double noise = 0;
    unsigned long seed = 0;
};

inline std::string format_harness_input(const HarnessInput& input) {
    std::ostringstream text;
    text.precision(9);
    text << "noise = " << input.noise << "\nseed = " << input.seed << "\n";
    for (int n = 0; n < slicer_count; ++n)
        for (const auto& [code, volts] : input.models[n].points) text << "model " << n << " " << code << " " << volts << "\n";
    return text.str();
}

inline HarnessInput parse_harness_input(const std::string& text) {
    HarnessInput input;
    bool have_noise = false, have_seed = false;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        if (line.empty()) continue;
        std::istringstream words(line);
        std::string first;
        words >> first;
        if (first == "model") {
            int slicer = -1, code = 99;
            double volts = NAN;
            std::string rest;
            if (!(words >> slicer >> code >> volts) || (words >> rest))
                throw std::runtime_error("harness input: unreadable line '" + line + "'");
            if (slicer < 0 || slicer >= slicer_count || code < -full_scale || code > full_scale || !std::isfinite(volts))
                throw std::runtime_error("harness input: value out of range in '" + line + "'");
            if (!input.models[slicer].points.emplace(code, volts).second)
                throw std::runtime_error("harness input: code given twice in '" + line + "'");
        } else if (first == "noise" || first == "seed") {
            std::string equals, value, rest;
            if (!(words >> equals >> value) || equals != "=" || (words >> rest))
                throw std::runtime_error("harness input: unreadable line '" + line + "'");
            char* end = nullptr;
            if (first == "noise") {
                input.noise = std::strtod(value.c_str(), &end);
                if (*end != '\0' || !std::isfinite(input.noise) || input.noise < 0)
                    throw std::runtime_error("harness input: bad noise '" + value + "'");
                have_noise = true;
            } else {
                input.seed = std::strtoul(value.c_str(), &end, 10);
                if (*end != '\0' || value[0] == '-') throw std::runtime_error("harness input: bad seed '" + value + "'");
                have_seed = true;
            }
        } else {
            throw std::runtime_error("harness input: unreadable line '" + line + "'");
        }
    }
    if (!have_noise || !have_seed) throw std::runtime_error("harness input: noise or seed missing");
    for (int n = 0; n < slicer_count; ++n)
        if (input.models[n].points.size() < 2) throw std::runtime_error("harness input: slicer " + std::to_string(n) + " has fewer than two points");
    return input;
}

}  // namespace jaspra::offset
