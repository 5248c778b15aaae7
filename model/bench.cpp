#include "bench.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <memory>
#include <stdexcept>

#include "alignment.hpp"
#include "controls.hpp"
#include "cpu_time.hpp"
#include "decks.hpp"
#include "jitter.hpp"
#include "logic.hpp"
#include "loop.hpp"
#include "measures.hpp"
#include "receiver.hpp"

namespace jaspra::model {

namespace {

constexpr long long lock_limit = 50000;        // cycles, 200 us from the release of pd
constexpr long long dwell_cycles = 8192;       // tracking after lock, for the dwell code
constexpr long long ppm_symbols = 1000000;
constexpr long long settle_cycles = 2048;
constexpr long long limit_cycle_cycles = 8192;
constexpr long long noise_cycles = 16384;
constexpr long long noise_judge_after = 3072;  // lock may fall at the end of the second window after data stops
constexpr double sj_peak_to_peak = 0.1 * ui;

// Tracking gains at reset, in steps per update (registers 0x06 and 0x07)
constexpr double track_kp = 6144.0 / 65536;
constexpr double track_ki = 16.0 / 65536;

// Both paths counted through rx_logic and the model's pipeline, from the
// middle of the four-cycle decimation window to the first new sample
constexpr LoopTiming timing{32, 74, 74};

struct Patterns {
    Pattern victim, far, near;
};

Patterns prbs_patterns() {
    return {{victim_levels(victim_period), true},
            {far_aggressor_levels(far_aggressor_period), true},
            {near_aggressor_levels(near_aggressor_period), true}};
}

// One wake-up of the logic on one analog lane
class Session {
public:
    Session(const Parameters& parameters, const Conditions& conditions, const Patterns& patterns)
        : logic_(make_rx_logic()),
          lane_(parameters, conditions, patterns.victim, patterns.far, patterns.near),
          receiver_(*logic_, lane_) {
        receiver_.wake_up();
    }

    // Cycles from the release of pd to lock, or -1
    long long until_lock(long long limit) {
        while (receiver_.cycles() < limit) {
            if (receiver_.cycle().lock) return receiver_.cycles();
        }
        return -1;
    }

    Receiver& receiver() { return receiver_; }
    Lane& lane() { return lane_; }

private:
    std::unique_ptr<Logic> logic_;
    Lane lane_;
    Receiver receiver_;
};

// Slice 0 is the ck0 slice, which the code map names
int ck0_code(const Receiver& receiver) { return receiver.controls().slice_code[0]; }

void print(const char* name, double value) { std::printf("%s = %.6g\n", name, value); }

// Symbol errors and lock losses over count symbols after lock
struct LongRun {
    long long symbols = 0;
    long long errors = 0;
    int lock_losses = 0;
    bool locked = false;
    bool aligned = false;
};

LongRun run_ppm(const Parameters& parameters, double ppm, double aggressor_delay, uint64_t seed, long long count) {
    Conditions conditions;
    conditions.ppm = ppm;
    conditions.aggressor_delay = aggressor_delay;
    conditions.seed = seed;
    Patterns patterns = prbs_patterns();
    Session session(parameters, conditions, patterns);
    LongRun result;
    if (session.until_lock(lock_limit) < 0) {
        // a receiver that never locks delivers no symbol right
        result.symbols = result.errors = count;
        return result;
    }
    result.locked = true;

    SymbolChecker checker(patterns.victim.levels);
    LockWatch watch;
    watch.add(true);
    Receiver& receiver = session.receiver();
    // A stream that never matches the pattern stops after as many symbols as
    // a clean run compares, and every one of them counts as an error.
    while (checker.compared() < count && (checker.aligned() || checker.received() < count)) {
        const LogicOutputs& out = receiver.cycle();
        watch.add(out.lock);
        if (out.word_valid)
            for (int level : word_levels(out.word)) checker.add(level);
        if (receiver.cycles() > lock_limit + 4 * count) throw std::runtime_error("model: ppm run gave no words");
    }
    result.aligned = checker.aligned();
    result.symbols = result.aligned ? checker.compared() : checker.received();
    result.errors = result.aligned ? checker.errors() : checker.received();
    result.lock_losses = watch.losses();
    return result;
}

// Lock asserted on a noise-only input, from wake-up or after training; -1
// when the case after training cannot start because training never locks
int noise_locks(const Parameters& parameters, double ctle_offset, bool after_training, uint64_t seed) {
    Parameters quiet = parameters;
    quiet.ctle_offset = ctle_offset;
    Conditions conditions;
    conditions.seed = seed;
    conditions.victim_on = after_training;
    conditions.aggressors_on = after_training;
    Session session(quiet, conditions, prbs_patterns());
    Receiver& receiver = session.receiver();

    if (after_training) {
        if (session.until_lock(lock_limit) < 0) return -1;
        session.lane().conditions().victim_on = false;
        session.lane().conditions().aggressors_on = false;
    }
    long long start = receiver.cycles();
    bool asserted = false;
    while (receiver.cycles() < start + noise_cycles) {
        bool lock = receiver.cycle().lock;
        if (lock && (!after_training || receiver.cycles() >= start + noise_judge_after)) asserted = true;
    }
    return asserted ? 1 : 0;
}

// Sampling phase of the ck0 slice in interpolator steps, the unwrapped code
// and the falls of lock
struct Trace {
    std::vector<int> codes;
    std::vector<double> phases;
    int lock_losses = 0;
};

Trace trace(Receiver& receiver, long long cycles) {
    Trace result;
    LockWatch watch;
    watch.add(receiver.outputs().lock);
    for (long long i = 0; i < cycles; ++i) {
        watch.add(receiver.cycle().lock);
        result.lock_losses = watch.losses();
        result.codes.push_back(ck0_code(receiver));
        result.phases.push_back(receiver.lane().slice_delay(0));
    }
    return result;
}

// A run whose receiver never locks has no phase trace
JitterRun jitter_run(const Parameters& parameters, double frequency, uint64_t seed) {
    Session session(parameters, Conditions{}, prbs_patterns());
    session.lane().conditions().seed = seed;
    if (session.until_lock(lock_limit) < 0) return JitterRun{frequency, 0, 0, 0, {}};
    Receiver& receiver = session.receiver();
    for (long long i = 0; i < settle_cycles; ++i) receiver.cycle();

    // the sine starts at the next window, and the trace covers one period of
    // settling and four of measurement
    double period_cycles = 1 / (frequency * 8 * ui);
    long long settle = static_cast<long long>(std::ceil(period_cycles));
    long long record = static_cast<long long>(std::ceil(4 * period_cycles)) + 8;
    Conditions& conditions = session.lane().conditions();
    long long first_period = 4 * (receiver.cycles() + 1);
    conditions.sj_start = parameters.ck0_first_edge + first_period * clock_period;
    conditions.sj_amplitude = sj_peak_to_peak / 2;
    conditions.sj_frequency = frequency;
    for (long long i = 0; i < settle; ++i) receiver.cycle();

    JitterRun run;
    run.frequency_hz = frequency;
    run.amplitude_steps = conditions.sj_amplitude / pi_step;
    run.interval_ui = 8;
    run.start_ui = (4 * (receiver.cycles() - 1) * clock_period + parameters.ck0_first_edge +
                    receiver.lane().slice_delay(0) - conditions.sj_start) / ui;
    for (long long i = 0; i < record; ++i) {
        receiver.cycle();
        run.phase.push_back(receiver.lane().slice_delay(0) / pi_step);
    }
    return run;
}

// ck0 sampling phase after the launch of the symbol it samples
double trained_phase(const Parameters& parameters, int pi_code) {
    Lane lane(parameters, Conditions{}, {}, {}, {});
    lane.set_codes({pi_code, (pi_code + 16) % 64, (pi_code + 32) % 64, (pi_code + 48) % 64});
    double t = lane.sample_time(0, 0);
    return t - lane.symbol_at(t) * ui;
}

double worst_eye(const Parameters& parameters, int pi_code, const Conditions& conditions, const Patterns& patterns,
                 long long first, long long count) {
    Lane lane(parameters, conditions, patterns.victim, patterns.far, patterns.near);
    EyeSamples samples = data_samples(lane, pi_code, first, count);
    return vertical_eyes(samples.values, samples.levels).worst;
}

}  // namespace

TrainedCodes train(const Parameters& parameters, double aggressor_delay) {
    Conditions conditions;
    conditions.aggressor_delay = aggressor_delay;
    Session session(parameters, conditions, prbs_patterns());
    long long lock = session.until_lock(lock_limit);
    if (lock < 0) throw std::runtime_error("model: the logic did not lock within 200 us");

    // A lock loss here is a figure of the run, not a reason to stop: the
    // dwell code and the trained values are still what the logic holds
    Receiver& receiver = session.receiver();
    std::vector<int> codes;
    LockWatch watch;
    watch.add(true);
    for (long long i = 0; i < dwell_cycles; ++i) {
        watch.add(receiver.cycle().lock);
        codes.push_back(ck0_code(receiver));
    }

    TrainedCodes trained;
    trained.lock_losses = watch.losses();
    trained.pi_code = dwell_code(codes);
    trained.dac_code = receiver.controls().dac_code;
    trained.trims = receiver.controls().trim;
    trained.lock_time = lock * 4 * clock_period;
    return trained;
}

Eyes model_eyes(const Parameters& parameters, int pi_code, double aggressor_delay, const std::vector<int>& victim,
                const std::vector<int>& far, const std::vector<int>& near, long long first, long long count) {
    if (first < 0 || first + count > static_cast<long long>(victim.size()))
        throw std::runtime_error("model: eye symbols lie outside the victim pattern");
    return model_eyes(parameters, pi_code, aggressor_delay, Pattern{victim, false}, Pattern{far, false},
                      Pattern{near, false}, first, count)
        .eyes;
}

ModelEyes model_eyes(const Parameters& parameters, int pi_code, double aggressor_delay, const Pattern& victim,
                     const Pattern& far, const Pattern& near, long long first, long long count) {
    long long end = victim.first + static_cast<long long>(victim.levels.size());
    if (!victim.periodic && (first < victim.first || first + count > end))
        throw std::runtime_error("model: eye symbols lie outside the victim pattern");
    Conditions conditions;
    conditions.noise = false;
    conditions.aggressor_delay = aggressor_delay;
    Lane lane(parameters, conditions, victim, far, near);
    ModelEyes result;
    result.samples = data_samples(lane, pi_code, first, count);
    result.eyes = vertical_eyes(result.samples.values, result.samples.levels);
    result.edges = eye_edges(result.samples.values, result.samples.levels);
    return result;
}

int run_model_bench(const BenchSetup& setup) {
    BlockRun block{setup.root, setup.dir, setup.corner};
    Assumptions assumptions;
    BlockTimes times;
    Parameters parameters = measure_parameters(block, assumptions, &times);
    print("model_block_cpu_s", times.total());
    print("model_slicer_cpu_s", times.slicer);
    print("model_dac_cpu_s", times.dac);
    print("model_pi_cpu_s", times.pi);
    print("model_clock_load_cpu_s", times.clock_load);
    print("model_pulses_cpu_s", times.pulses);
    print("model_noise_cpu_s", times.noise);
    print("model_threshold_cpu_s", times.threshold);
    print("model_threshold_gain_in_place", parameters.threshold_gain);
    print("model_threshold_gain_slicer_bench", parameters.threshold_gain_bench);
    std::fflush(stdout);
    return run_model_figures(parameters);
}

int run_model_figures(const Parameters& parameters) {
    // stated noise and jitter
    double noise_rms = std::hypot(parameters.ctle_noise_rms, parameters.slicer_noise_rms);
    print("noise_ctle_mv", parameters.ctle_noise_rms * 1e3);
    print("noise_slicer_mv", parameters.slicer_noise_rms * 1e3);
    print("noise_rms_mv", noise_rms * 1e3);
    print("jitter_rms_ps", parameters.jitter_rms * 1e12);
    print("ctle_offset_mv", parameters.ctle_offset * 1e3);
    // A receiver that fails to lock is a measured result, printed as such:
    // the bench exits non-zero only when a simulation or the model fails.
    double start = own_cpu_seconds();

    // wake-up and training
    TrainedCodes trained;
    bool locked = true;
    try {
        trained = train(parameters);
        print("lock_time_us", trained.lock_time * 1e6);
        print("training_lock_losses", trained.lock_losses);
        print("trained_pi_code", trained.pi_code);
        print("trained_dac_code", trained.dac_code);
        for (int n = 0; n < slicer_count; ++n) {
            char name[32];
            std::snprintf(name, sizeof name, "trained_trim_%d", n);
            print(name, trained.trims[n]);
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "model: %s\n", error.what());
        locked = false;
    }
    print("training_locked", locked ? 1 : 0);
    print("model_training_cpu_s", own_cpu_seconds() - start);
    std::fflush(stdout);

    double worst_delay = 0;
    if (locked) {
        // cursors, outer level and the DAC's reach at the trained phase
        double phase = trained_phase(parameters, trained.pi_code);
        Cursors h = cursors_at(parameters.victim, phase);
        print("trained_phase_ps", phase * 1e12);
        print("h_minus1_mv", h.pre * 1e3);
        print("h0_mv", h.main * 1e3);
        print("h1_mv", h.post1 * 1e3);
        print("h2_mv", h.post2 * 1e3);
        print("h1_over_h0_pct", 100 * h.post1 / h.main);
        print("outer_level_mv", h.main * 1e3);
        print("dac_full_scale_over_level", parameters.dac_volts[dac_codes - 1] / h.main);

        // aggressors: worst delay against the quiet neighbours, noise free
        start = own_cpu_seconds();
        Patterns patterns = prbs_patterns();
        Conditions clean;
        clean.noise = false;
        clean.aggressors_on = false;
        double quiet_eye = worst_eye(parameters, trained.pi_code, clean, patterns, 0, 4094);
        clean.aggressors_on = true;
        double worst = 1e9;
        for (int step = 0; step < 64; ++step) {
            clean.aggressor_delay = step * ui / 64;
            double eye = worst_eye(parameters, trained.pi_code, clean, patterns, 0, 4094);
            if (eye < worst) {
                worst = eye;
                worst_delay = clean.aggressor_delay;
            }
        }
        print("eye_quiet_mv", quiet_eye * 1e3);
        print("eye_aggressors_mv", worst * 1e3);
        print("aggressor_delay_ps", worst_delay * 1e12);
        print("aggressor_cost_pct", 100 * (1 - worst / quiet_eye));

        // the lane bench's 127 symbols after its run-in, at their worst window of a run that never stops
        AlignmentSearch search = search_alignment(parameters, trained.pi_code, victim_levels(victim_period),
                                                  patterns.far.levels, patterns.near.levels, 64,
                                                  lane_run_in(parameters));
        print("eye_worst_alignment_mv", search.worst_eye * 1e3);
        print("worst_alignment_delay_ps", search.delay * 1e12);
        print("worst_alignment_far_offset", search.far_offset);
        print("worst_alignment_near_offset", search.near_offset);
        print("model_eye_cpu_s", own_cpu_seconds() - start);
        std::fflush(stdout);
    }

    // +-300 ppm for a million symbols each after lock
    start = own_cpu_seconds();
    long long errors = 0, fewest_symbols = -1;
    int lock_losses = 0;
    for (double ppm : {300.0, -300.0}) {
        LongRun run = run_ppm(parameters, ppm, worst_delay, ppm > 0 ? 11 : 12, ppm_symbols);
        if (!run.locked) std::fprintf(stderr, "model: no lock at %+.0f ppm, every symbol counted as an error\n", ppm);
        std::printf("ppm_%s_locked = %d\n", ppm > 0 ? "plus" : "minus", run.locked ? 1 : 0);
        errors += run.errors;
        lock_losses += run.lock_losses;
        fewest_symbols = fewest_symbols < 0 ? run.symbols : std::min(fewest_symbols, run.symbols);
        std::printf("ppm_%s_errors = %lld\n", ppm > 0 ? "plus" : "minus", run.errors);
        std::printf("ppm_%s_aligned = %d\n", ppm > 0 ? "plus" : "minus", run.aligned ? 1 : 0);
    }
    if (fewest_symbols >= 0) {
        print("ppm_symbol_errors", static_cast<double>(errors));
        print("ppm_lock_losses", lock_losses);
        print("ppm_symbols", static_cast<double>(fewest_symbols));
    }
    print("model_ppm_cpu_s", own_cpu_seconds() - start);
    std::fflush(stdout);

    // noise-free limit cycle on the rounded code, and its prediction
    start = own_cpu_seconds();
    {
        Conditions quiet;
        quiet.noise = false;
        quiet.aggressors_on = false;
        Session session(parameters, quiet, prbs_patterns());
        if (session.until_lock(lock_limit) < 0) {
            std::fprintf(stderr, "model: no lock in the noise-free run, so no limit cycle\n");
            print("noise_free_locked", 0);
        } else {
            Trace settling = trace(session.receiver(), settle_cycles);
            Trace cycle = trace(session.receiver(), limit_cycle_cycles);
            // prediction: the update-level loop with the rounded code and the
            // measured phase per code, worst over input phases
            LoopConfig config;
            config.gains = {track_kp, track_ki};
            config.timing = timing;
            for (int code = 0; code < pi_codes; ++code)
                config.phase_table.push_back((parameters.pi_delay[code] - parameters.pi_delay[0]) / pi_step);
            LimitCycle predicted = worst_limit_cycle(config, 4, 512, 2048);
            print("limit_cycle_steps", code_half_range(cycle.codes));
            print("limit_cycle_phase_steps", phase_half_range_steps(cycle.phases));
            print("limit_cycle_predicted_steps", predicted.peak_steps);
            print("noise_free_lock_losses", settling.lock_losses + cycle.lock_losses);
        }
    }

    // noise-only input, residual offsets of both signs, from wake-up and after training
    int asserted = 0;
    bool every_case = true;
    uint64_t seed = 21;
    for (double sign : {1.0, -1.0})
        for (bool after_training : {false, true}) {
            int result = noise_locks(parameters, sign * parameters.ctle_offset, after_training, seed++);
            if (result < 0) every_case = false;
            else asserted += result;
        }
    if (every_case) print("noise_lock_asserted", asserted);
    else std::fprintf(stderr, "model: no lock before the noise-only case, so no false-lock figure\n");
    print("model_limit_noise_cpu_s", own_cpu_seconds() - start);
    std::fflush(stdout);

    // jitter transfer at 0.1 UIpp
    start = own_cpu_seconds();
    std::vector<JitterRun> runs;
    seed = 31;
    bool traced = true;
    for (double frequency : log_frequencies(0.3e6, 20e6, 7)) {
        runs.push_back(jitter_run(parameters, frequency, seed++));
        if (runs.back().phase.empty()) traced = false;
    }
    if (traced) print("jtf_peaking_db", jtf_peaking_db(runs));
    else std::fprintf(stderr, "model: no lock before a jitter run, so no jitter-transfer figure\n");
    print("model_jtf_cpu_s", own_cpu_seconds() - start);
    std::fflush(stdout);

    return 0;
}

}  // namespace jaspra::model
