#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <random>
#include <set>
#include <stdexcept>
#include <string>

namespace jaspra {

namespace {

using Complex = std::complex<double>;

void require(bool condition, const std::string& what) {
    if (!condition) throw std::runtime_error("loop: " + what);
}

double sign(double x) { return x > 0 ? 1.0 : x < 0 ? -1.0 : 0.0; }

long floor_div(long a, long b) { return a >= 0 ? a / b : -((-a + b - 1) / b); }

void check_timing(const LoopTiming& timing) {
    require(timing.update_ui > 0 && timing.update_ui % 2 == 0, "update length must be positive and even");
    require(timing.proportional_ui >= timing.update_ui / 2,
            "proportional delay must cover the rest of the window (" + std::to_string(timing.update_ui / 2) +
                " UI)");
    int lag = timing.integral_ui - timing.proportional_ui;
    require(lag >= 0 && lag % timing.update_ui == 0,
            "integral delay must be the proportional delay plus whole updates");
}

int integral_lag_updates(const LoopTiming& timing) {
    return (timing.integral_ui - timing.proportional_ui) / timing.update_ui;
}

// Gains must sit on the accumulator's fraction grid, or the logic cannot hold them
double on_grid(double gain, int fraction_bits, const char* name) {
    require(std::isfinite(gain) && gain >= 0, std::string(name) + " must be finite and not negative");
    double scale = std::ldexp(1.0, fraction_bits);
    double grid = std::round(gain * scale) / scale;
    require(grid == gain, std::string(name) + " = " + std::to_string(gain) + " needs more than " +
                              std::to_string(fraction_bits) + " fraction bits");
    return grid;
}

void check_config(const LoopConfig& config) {
    check_timing(config.timing);
    require(config.fraction_bits >= 1 && config.fraction_bits <= 30, "fraction bits must be 1 to 30");
    require(config.integral_limit > 0, "integral limit must be positive");
    if (config.detector == Detector::sign) {
        on_grid(config.gains.kp, config.fraction_bits, "Kp");
        on_grid(config.gains.ki, config.fraction_bits, "Ki");
    }
    require(config.phase_table.empty() || config.phase_table.size() == std::size_t(codes_per_turn),
            "phase table must hold 64 codes");
    for (double phase : config.phase_table) require(std::isfinite(phase), "phase table entry is not finite");
}

double input_phase(const LoopInput& input, long t) {
    double phase = input.offset_steps + input.ppm * 1e-6 * steps_per_ui * double(t);
    if (input.jitter_amplitude_steps != 0)
        phase += input.jitter_amplitude_steps * std::sin(2 * M_PI * input.jitter_frequency_hz * ui_seconds * double(t));
    return phase;
}

// Box-Muller on the generator's own bits, so a seed gives the same run on every library
struct Gaussian {
    std::mt19937 bits;
    explicit Gaussian(unsigned seed) : bits(seed) {}
    double operator()() {
        double u = (bits() + 0.5) / 4294967296.0, v = (bits() + 0.5) / 4294967296.0;
        return std::sqrt(-2 * std::log(u)) * std::cos(2 * M_PI * v);
    }
};

long nearest_code(const LoopConfig& config, double phase) {
    long guess = std::lround(phase);
    if (config.phase_table.empty()) return guess;

    long best = guess;
    for (long code = guess - 2 * codes_per_turn; code <= guess + 2 * codes_per_turn; ++code)
        if (std::fabs(sample_phase_of_code(config.phase_table, code) - phase) <
            std::fabs(sample_phase_of_code(config.phase_table, best) - phase))
            best = code;
    return best;
}

// Window that a path lands in, with its old-phase share, as a z-domain factor
// from the accumulator to the window-mean phase
Complex landing(int delay_ui, int update_ui, Complex z_inverse) {
    PathDelay delay = path_delay(delay_ui, update_ui);
    return std::pow(z_inverse, delay.window) * ((1 - delay.old_share) + delay.old_share * z_inverse);
}

}  // namespace

PathDelay path_delay(int delay_ui, int update_ui) {
    require(update_ui > 0 && update_ui % 2 == 0, "update length must be positive and even");
    require(delay_ui >= update_ui / 2, "delay is shorter than the rest of the window");
    int from_window_start = update_ui / 2 + delay_ui;
    return {from_window_start / update_ui, double(from_window_start % update_ui) / update_ui};
}

// Linearised loop

std::complex<double> open_loop(const LoopGains& gains, const LoopTiming& timing, double detector_gain,
                               double frequency_hz) {
    check_timing(timing);
    require(std::isfinite(frequency_hz) && frequency_hz > 0, "frequency must be positive");

    double omega = 2 * M_PI * frequency_hz * timing.update_ui * ui_seconds;
    Complex z_inverse = std::polar(1.0, -omega);
    Complex accumulate = 1.0 / (1.0 - z_inverse);

    Complex proportional = gains.kp * landing(timing.proportional_ui, timing.update_ui, z_inverse);
    Complex integral = gains.ki * accumulate * landing(timing.integral_ui, timing.update_ui, z_inverse);
    return detector_gain * (proportional + integral) * accumulate;
}

std::complex<double> closed_loop(const LoopGains& gains, const LoopTiming& timing, double detector_gain,
                                 double frequency_hz) {
    Complex loop = open_loop(gains, timing, detector_gain, frequency_hz);
    return loop / (1.0 + loop);
}

double sinusoid_detector_gain(double amplitude_steps) {
    require(std::isfinite(amplitude_steps) && amplitude_steps > 0, "error amplitude must be positive");
    return 4 / (M_PI * amplitude_steps);
}

std::vector<double> log_frequencies(double low_hz, double high_hz, int points) {
    require(low_hz > 0 && high_hz > low_hz && points >= 2, "frequency grid needs 0 < low < high and two points");
    std::vector<double> grid(points);
    for (int i = 0; i < points; ++i) grid[i] = low_hz * std::pow(high_hz / low_hz, double(i) / (points - 1));
    return grid;
}

TransferPeak transfer_peak(const LoopGains& gains, const LoopTiming& timing, double detector_gain, double low_hz,
                           double high_hz, int points) {
    TransferPeak peak{0, -INFINITY, 0};
    for (double f : log_frequencies(low_hz, high_hz, points)) {
        double db = 20 * std::log10(std::abs(closed_loop(gains, timing, detector_gain, f)));
        if (db > peak.peaking_db) peak = {f, db, peak.bandwidth_hz};
        if (peak.bandwidth_hz == 0 && db < -3.0103) peak.bandwidth_hz = f;
    }
    return peak;
}

// Update-level loop

double sample_phase_of_code(const std::vector<double>& phase_table, long code) {
    if (phase_table.empty()) return double(code);
    long turns = floor_div(code, codes_per_turn);
    return phase_table[code - turns * codes_per_turn] + double(turns * codes_per_turn);
}

LoopState rest_state(const LoopConfig& config, double phase_steps) {
    check_config(config);
    LoopState state;
    if (config.round_code) {
        long code = nearest_code(config, phase_steps);
        state.accumulator = double(code);
        state.sample_phase = sample_phase_of_code(config.phase_table, code);
    } else {
        state.accumulator = phase_steps;
        state.sample_phase = phase_steps;
    }
    state.integral_pipe.assign(integral_lag_updates(config.timing), 0.0);
    return state;
}

LoopRun run_loop(const LoopConfig& config, const LoopInput& input, const LoopState& start, long updates,
                 long start_ui) {
    check_config(config);
    require(updates >= 0, "update count must not be negative");
    require(start.integral_pipe.size() == std::size_t(integral_lag_updates(config.timing)),
            "start state does not match the integral delay");

    const int window = config.timing.update_ui;
    const long landing_ui = window / 2 + config.timing.proportional_ui;
    LoopState state = start;
    Gaussian noise(input.seed);

    LoopRun run;
    run.code.reserve(updates);
    run.decision.reserve(updates);
    run.integral.reserve(updates);
    run.sample_phase.reserve(updates * window);
    run.input_phase.reserve(updates * window);

    for (long k = 0; k < updates; ++k) {
        long window_start = start_ui + k * window;

        // Votes over the window
        double votes = 0;
        for (long t = window_start; t < window_start + window; ++t) {
            while (!state.landing.empty() && state.landing.front().first <= t) {
                state.sample_phase = state.landing.front().second;
                state.landing.pop_front();
            }
            double theta = input_phase(input, t);
            double error = theta - state.sample_phase;
            if (input.random_jitter_steps > 0) error += input.random_jitter_steps * noise();
            votes += config.detector == Detector::sign ? sign(error) : error;
            run.sample_phase.push_back(state.sample_phase);
            run.input_phase.push_back(theta);
        }
        double decision = config.detector == Detector::sign ? sign(votes) : config.linear_gain * votes / window;

        // Filter and phase accumulator
        state.integral_pipe.push_back(decision);
        double into_integral = state.integral_pipe.front();
        state.integral_pipe.pop_front();
        state.integral = std::clamp(state.integral + config.gains.ki * into_integral, -config.integral_limit,
                                    config.integral_limit);
        state.accumulator += config.gains.kp * decision + state.integral;

        // Code to the interpolator
        long code = std::lround(std::floor(state.accumulator + 0.5));
        double phase = config.round_code ? sample_phase_of_code(config.phase_table, code) : state.accumulator;
        state.landing.emplace_back(window_start + landing_ui, phase);

        run.code.push_back(code);
        run.decision.push_back(decision);
        run.integral.push_back(state.integral);
    }

    run.final_state = state;
    return run;
}

// Limit cycle

LimitCycle limit_cycle(const LoopConfig& config, double offset_steps, long settle_updates, long record_updates) {
    require(settle_updates >= 0 && record_updates >= 2, "limit cycle needs a record of at least two updates");
    LoopInput input;
    input.offset_steps = offset_steps;
    // Start from a whole code two steps early, because a continuous phase that
    // starts on the input never moves, and the input's place on the
    // accumulator's grid must follow the offset
    LoopRun run = run_loop(config, input, rest_state(config, std::round(offset_steps) - 2),
                           settle_updates + record_updates);

    LimitCycle cycle;
    cycle.offset_steps = offset_steps;
    std::size_t first_ui = std::size_t(settle_updates) * config.timing.update_ui;
    for (std::size_t i = first_ui; i < run.sample_phase.size(); ++i)
        cycle.peak_steps = std::max(cycle.peak_steps, std::fabs(run.sample_phase[i] - run.input_phase[i]));

    std::set<long> codes(run.code.begin() + settle_updates, run.code.end());
    cycle.codes_visited = int(codes.size());

    // Mean spacing of the decision's rises from late to early
    std::vector<long> rises;
    double last = 0;
    for (long k = settle_updates; k < long(run.decision.size()); ++k) {
        double s = sign(run.decision[k]);
        if (s == 0) continue;
        if (last < 0 && s > 0) rises.push_back(k);
        last = s;
    }
    if (rises.size() >= 2) cycle.period_updates = double(rises.back() - rises.front()) / (rises.size() - 1);
    return cycle;
}

LimitCycle worst_limit_cycle(const LoopConfig& config, int offsets_per_step, long settle_updates,
                             long record_updates) {
    require(offsets_per_step >= 1, "at least one input phase a step");
    int codes = config.phase_table.empty() ? 1 : codes_per_turn;

    LimitCycle worst;
    for (int code = 0; code < codes; ++code) {
        double here = sample_phase_of_code(config.phase_table, code);
        double next = sample_phase_of_code(config.phase_table, code + 1);
        for (int j = 0; j < offsets_per_step; ++j) {
            double offset = here + (j + 0.5) / offsets_per_step * (next - here);
            LimitCycle cycle = limit_cycle(config, offset, settle_updates, record_updates);
            if (cycle.peak_steps > worst.peak_steps) worst = cycle;
        }
    }
    return worst;
}

LimitCyclePrediction predict_limit_cycle(const LoopGains& gains, const LoopTiming& timing) {
    PathDelay delay = path_delay(timing.proportional_ui, timing.update_ui);
    int n = delay.old_share > 0 ? delay.window : delay.window - 1;
    double overshoot = std::floor((n + 1) * gains.kp);
    return {n, (n + 0.5) * gains.kp, 2.0 * (2 * n + 1), 1 + overshoot, 2 + 2 * int(overshoot)};
}

// Frequency hold

FrequencyHold hold_frequency(const LoopConfig& acquisition, const LoopConfig& tracking, double ppm,
                             long acquisition_updates, long tracking_symbols, double hold_limit_steps) {
    require(acquisition.timing.update_ui == tracking.timing.update_ui &&
                acquisition.timing.proportional_ui == tracking.timing.proportional_ui &&
                acquisition.timing.integral_ui == tracking.timing.integral_ui,
            "acquisition and tracking must share the loop timing");
    require(acquisition_updates >= 0 && tracking_symbols >= tracking.timing.update_ui, "run is too short");

    LoopInput input;
    input.ppm = ppm;
    LoopRun pull = run_loop(acquisition, input, rest_state(acquisition, input.offset_steps), acquisition_updates);
    long tracking_updates = tracking_symbols / tracking.timing.update_ui;
    LoopRun hold = run_loop(tracking, input, pull.final_state, tracking_updates,
                            acquisition_updates * acquisition.timing.update_ui);

    FrequencyHold result{0, 0, false};
    for (std::size_t i = 0; i < hold.sample_phase.size(); ++i)
        result.peak_error_steps = std::max(result.peak_error_steps, std::fabs(hold.input_phase[i] - hold.sample_phase[i]));
    for (double value : hold.integral) result.mean_integral += value / hold.integral.size();
    result.held = result.peak_error_steps <= hold_limit_steps;
    return result;
}

// Update-level jitter transfer

std::vector<JitterPoint> loop_jitter_sweep(const LoopConfig& config, const std::vector<double>& frequencies_hz,
                                           double amplitude_steps, double offset_steps, double random_jitter_steps) {
    std::vector<JitterPoint> sweep;
    const int window = config.timing.update_ui;
    for (double f : frequencies_hz) {
        require(std::isfinite(f) && f > 0, "sweep frequency must be positive");
        double period_updates = 1.0 / (f * window * ui_seconds);
        long settle = std::max(2000L, long(std::ceil(3 * period_updates)));
        long record = std::max(16000L, long(std::ceil(6 * period_updates)));

        LoopInput input;
        input.offset_steps = offset_steps;
        input.jitter_amplitude_steps = amplitude_steps;
        input.jitter_frequency_hz = f;
        input.random_jitter_steps = random_jitter_steps;
        LoopRun run = run_loop(config, input, rest_state(config, offset_steps), settle + record);

        JitterRun trace{f, amplitude_steps, double(settle * window), 1.0,
                        std::vector<double>(run.sample_phase.begin() + settle * window, run.sample_phase.end())};
        sweep.push_back({f, std::abs(jitter_transfer(trace))});
    }
    return sweep;
}

// Gain figures

GainFigures evaluate_gains(const LoopConfig& acquisition, const LoopConfig& tracking,
                           const std::vector<double>& frequencies_hz, const std::vector<double>& offsets_steps,
                           double amplitude_steps, double random_jitter_steps) {
    require(!offsets_steps.empty(), "no input offsets");
    GainFigures figures;
    figures.prediction = predict_limit_cycle(tracking.gains, tracking.timing);
    figures.limit_cycle = worst_limit_cycle(tracking, 8, 2000, 2000);

    figures.peaking_db = -INFINITY;
    for (double offset : offsets_steps) {
        auto sweep = loop_jitter_sweep(tracking, frequencies_hz, amplitude_steps, offset, random_jitter_steps);
        double db = jitter_peaking_db(sweep);
        if (db > figures.peaking_db) {
            figures.peaking_db = db;
            figures.peaking_hz = std::max_element(sweep.begin(), sweep.end(), [](const auto& a, const auto& b) {
                                     return a.magnitude < b.magnitude;
                                 })->frequency_hz;
        }
    }

    figures.linear = transfer_peak(tracking.gains, tracking.timing, sinusoid_detector_gain(amplitude_steps), 1e4,
                                   3e7, 600);

    // One million symbols at each end of the range, held within a quarter of a UI
    figures.hold_late = hold_frequency(acquisition, tracking, 300, 1000, 1000000, steps_per_ui / 4.0);
    figures.hold_early = hold_frequency(acquisition, tracking, -300, 1000, 1000000, steps_per_ui / 4.0);
    return figures;
}

}  // namespace jaspra
