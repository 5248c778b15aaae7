// Self-checking bench of rx_logic closed around the model, and the Icarus reset test
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <filesystem>
#include <functional>
#include <set>
#include <string>
#include <vector>

#include "controls.hpp"
#include "cpu_time.hpp"
#include "decks.hpp"
#include "harness.hpp"
#include "measures.hpp"
#include "reset_figure.hpp"

using namespace jaspra;
using namespace jaspra::logicbench;
namespace fs = std::filesystem;

namespace {

// Register map and codes of rx_logic
constexpr uint8_t reg_control = 0x00;
constexpr uint8_t reg_acquire_kp = 0x04;
constexpr uint8_t reg_power_up_timeout = 0x08;
constexpr uint8_t reg_scratch = 0x0F;
constexpr uint8_t reg_status = 0x10;
constexpr uint8_t reg_integral = 0x12;
constexpr uint8_t reg_dac = 0x13;
constexpr uint8_t reg_lock_positive = 0x17;
constexpr uint8_t reg_lock_negative = 0x18;
constexpr uint8_t reg_search = 0x19;
constexpr uint8_t reg_prbs_errors = 0x1A;
constexpr uint8_t reg_bubbles = 0x1B;
constexpr uint32_t clear_counters = 1u << 4;
constexpr uint32_t default_acquire_kp = 24576;
constexpr int search_decisions = 256;

constexpr int st_off = 0, st_power_up = 1, st_calibrate = 2, st_acquire = 3, st_search = 4, st_track = 5,
              st_lock_window = 6, st_locked = 7, st_failed = 15;
constexpr uint8_t status_power_up_timeout = 0x81;
constexpr uint8_t status_calibrate_range = 0xC2;

// Reset values of the outputs; pi_sel and pi_wt are code 0's controls
constexpr uint8_t reset_pi_sel = 0xB4;
constexpr uint64_t reset_pi_wt = 0xFFFF0000FFFF0000ull;

// Run lengths in clk250 cycles (4 ns)
constexpr long long lock_limit = 50000;
constexpr long long data_cycles = 8192;
constexpr long long ppm_symbols = 1000000;
constexpr long long power_up_timeout_cycles = 500000;  // 2 ms, the register's default
constexpr long long late_cm_ok_cycles = 375000;        // 1.5 ms
constexpr long long noise_cycles = 16384;
constexpr long long noise_judge_after = 3072;  // two lock windows and the judgement after data stops

// Tolerances
// One step from the successive approximation, and half a step more when a
// bit is decided within the noise of its 64 decisions
constexpr double trim_residual_steps = 1.5;
constexpr double phase_mean_steps = 1.5;
constexpr double phase_peak_steps = 4;
constexpr double threshold_lsb = 0.5;
constexpr double ppm_travel_tolerance = 0.05;

// Residual offsets of the quiet line after training
constexpr double data_residual = 1.6e-3;
constexpr double edge_residual = 2.5e-3;

std::string hex(unsigned value) {
    char text[16];
    std::snprintf(text, sizeof text, "0x%02X", value);
    return text;
}

std::string join(const std::vector<int>& values, bool as_hex) {
    std::string text;
    for (int value : values) text += (text.empty() ? "" : " ") + (as_hex ? hex(value) : std::to_string(value));
    return text;
}

void figure(const char* name, double value) { std::printf("%s = %.6g\n", name, value); }

// Added to every case's seed by --seed, to look at the margins
uint64_t seed_offset = 0;

Conditions quiet_conditions(uint64_t seed) {
    Conditions conditions;
    conditions.aggressors_on = false;
    conditions.seed = seed + seed_offset;
    return conditions;
}

// What a run saw: each status in the order of first appearance, lock outside
// the locked state, cal_en with a nonzero DAC code
struct Watch {
    std::vector<int> statuses;
    bool lock_seen = false;
    bool lock_outside_locked = false;
    bool cal_with_dac = false;
    int highest_state = 0;

    void add(const LogicOutputs& out) {
        if (statuses.empty() || statuses.back() != out.status) statuses.push_back(out.status);
        if (out.lock) lock_seen = true;
        if (out.lock && out.state != st_locked) lock_outside_locked = true;
        if (out.cal_en && out.dac_code != 0) cal_with_dac = true;
        if (out.state != st_failed && out.state > highest_state) highest_state = out.state;
    }
};

// Runs until done() or limit cycles; the cycle count, or -1
long long run_until(ClosedLoop& loop, Watch& watch, long long limit, const std::function<bool()>& done) {
    for (long long i = 0; i < limit; ++i) {
        watch.add(loop.cycle());
        if (done()) return i + 1;
    }
    return -1;
}

long long run_to_lock(ClosedLoop& loop, Watch& watch, long long limit = lock_limit) {
    return run_until(loop, watch, limit, [&] { return loop.outputs().lock; });
}

const std::vector<int> wake_up_order{0x00, 0x01, 0x02, 0x03, 0x04, 0x05, 0x06, 0x07};

// Residual offset of every slicer after calibration, in trim steps
void check_trims(Checks& checks, ClosedLoop& loop, const KnownLane& lane) {
    for (int n = 0; n < model::slicer_count; ++n) {
        double residual = (lane.offset[n] + loop.controls().trim[n] * lane.trim_step) / lane.trim_step;
        checks.expect(std::fabs(residual) <= trim_residual_steps, "slicer " + std::to_string(n) + " trim " +
                                                      std::to_string(loop.controls().trim[n]) + " leaves " +
                                                      std::to_string(residual) + " steps");
    }
}

void check_threshold(Checks& checks, ClosedLoop& loop, const KnownLane& lane, const std::string& label) {
    double target = two_thirds_level_codes(lane);
    int code = loop.outputs().dac_code;
    checks.expect(std::fabs(code - target) <= threshold_lsb,
                  label + ": DAC code " + std::to_string(code) + " against 2L/3 = " + std::to_string(target));
}

// Data after lock: words against the sent PRBS7, the logic's own checker,
// lock held and the sampling phase against the known best phase
struct DataRun {
    long long symbols = 0;
    double phase_mean = 0;
    double phase_peak = 0;
    int dwell_code = -1;
};

DataRun check_data(Checks& checks, ClosedLoop& loop, long long cycles, const std::string& label) {
    loop.write_register(reg_control, clear_counters);
    model::SymbolChecker symbols(victim_levels(127));
    model::LockWatch lock;
    lock.add(true);
    std::vector<int> codes;
    double phase_sum = 0, phase_peak = 0;
    for (long long i = 0; i < cycles; ++i) {
        const LogicOutputs& out = loop.cycle();
        lock.add(out.lock);
        if (out.word_valid)
            for (int level : model::word_levels(out.word)) symbols.add(level);
        double phase = loop.phase_from_best();
        phase_sum += phase;
        phase_peak = std::max(phase_peak, std::fabs(phase));
        codes.push_back(out.pi_code);
    }
    uint32_t status = loop.read_register(reg_status);
    uint32_t prbs_errors = loop.read_register(reg_prbs_errors);
    uint32_t bubbles = loop.read_register(reg_bubbles);

    DataRun run;
    run.symbols = symbols.compared();
    run.phase_mean = phase_sum / cycles;
    run.phase_peak = phase_peak;
    run.dwell_code = model::dwell_code(codes);

    checks.expect(lock.losses() == 0 && loop.outputs().lock, label + ": lock not held");
    if (checks.expect(symbols.aligned(), label + ": received words never matched the sent PRBS7"))
        checks.expect(symbols.errors() == 0, label + ": " + std::to_string(symbols.errors()) + " symbol errors in " +
                                                 std::to_string(symbols.compared()));
    checks.expect((status >> 13) & 1, label + ": PRBS7 checker not in sync");
    checks.expect(prbs_errors == 0, label + ": PRBS7 checker counted " + std::to_string(prbs_errors) + " errors");
    checks.expect(bubbles == 0, label + ": " + std::to_string(bubbles) + " thermometer bubbles");
    return run;
}

// 1. Wake-up to lock from the release of pd
void case_wake_up(Checks& checks) {
    KnownLane lane;
    ClosedLoop loop(known_parameters(lane), quiet_conditions(11));
    loop.power_on();
    Watch watch;
    long long lock_cycles = run_to_lock(loop, watch);
    if (!checks.expect(lock_cycles > 0, "no lock within " + std::to_string(lock_limit) + " cycles")) return;
    figure("lock_time_us", lock_cycles * 4e-3);

    checks.expect(watch.statuses == wake_up_order, "status codes " + join(watch.statuses, true));
    checks.expect(!watch.lock_outside_locked, "lock asserted outside the locked state");
    checks.expect(!watch.cal_with_dac, "cal_en asserted with a nonzero DAC code");
    uint32_t status = loop.read_register(reg_status);
    checks.expect(((status >> 16) & 0xFF) == 0, "calibration flags " + hex((status >> 16) & 0xFF));
    check_trims(checks, loop, lane);
    check_threshold(checks, loop, lane, "outer level 300 mV");

    DataRun run = check_data(checks, loop, data_cycles, "after lock");
    checks.expect(run.symbols >= 16 * (data_cycles / 2) - 512, "only " + std::to_string(run.symbols) + " symbols compared");
    checks.expect(std::fabs(run.phase_mean) <= phase_mean_steps,
                  "mean sampling phase " + std::to_string(run.phase_mean) + " steps from the best");
    checks.expect(run.phase_peak <= phase_peak_steps,
                  "sampling phase reaches " + std::to_string(run.phase_peak) + " steps from the best");
    figure("phase_mean_steps", run.phase_mean);
    figure("phase_peak_steps", run.phase_peak);
    figure("dwell_code", run.dwell_code);
    figure("trained_dac_code", loop.outputs().dac_code);
    checks.expect(loop.invalid_controls() == 0, "controls that do not decode");
}

// 2. Frequency offset: lock held, no errors, and the code moves with the drift
void case_ppm(Checks& checks) {
    for (double ppm : {300.0, -300.0}) {
        std::string label = (ppm > 0 ? "+" : "") + std::to_string(static_cast<int>(ppm)) + " ppm";
        KnownLane lane;
        Conditions conditions = quiet_conditions(ppm > 0 ? 21 : 22);
        conditions.ppm = ppm;
        ClosedLoop loop(known_parameters(lane), conditions);
        loop.power_on();
        Watch watch;
        if (!checks.expect(run_to_lock(loop, watch) > 0, label + ": no lock")) continue;

        double start_delay = loop.lane().slice_delay(0);
        long long start_cycle = loop.cycles();
        DataRun run = check_data(checks, loop, (ppm_symbols + 1024) / 16 * 2, label);
        checks.expect(run.symbols >= ppm_symbols, label + ": only " + std::to_string(run.symbols) + " symbols");

        // A longer transmitter UI delays the input, so the code must rise
        double travel = (loop.lane().slice_delay(0) - start_delay) / model::pi_step;
        double expected = ppm * 1e-6 * (loop.cycles() - start_cycle) * 8 * model::ui / model::pi_step;
        checks.expect(std::fabs(travel - expected) <= ppm_travel_tolerance * std::fabs(expected),
                      label + ": code travelled " + std::to_string(travel) + " steps, expected " +
                          std::to_string(expected));
        checks.expect(run.phase_peak <= phase_peak_steps,
                      label + ": sampling phase reaches " + std::to_string(run.phase_peak) + " steps from the best");
        checks.expect(loop.invalid_controls() == 0, label + ": controls that do not decode");
        std::printf("%s_symbols = %lld\n", ppm > 0 ? "ppm_plus" : "ppm_minus", run.symbols);
    }
}

// 3. One slicer beyond the trim range, each sign
void case_calibration_fails(Checks& checks) {
    struct Trial {
        int slicer;
        double offset;
    };
    for (Trial trial : {Trial{model::m180, 95e-3}, Trial{model::e90, -90e-3}}) {
        std::string label = "slicer " + std::to_string(trial.slicer) + " at " +
                            std::to_string(static_cast<int>(std::lround(trial.offset * 1e3))) + " mV";
        KnownLane lane;
        lane.offset[trial.slicer] = trial.offset;
        ClosedLoop loop(known_parameters(lane), quiet_conditions(31 + trial.slicer));
        loop.power_on();
        Watch watch;
        long long failed = run_until(loop, watch, 5000, [&] { return loop.outputs().state == st_failed; });
        if (!checks.expect(failed > 0, label + ": never reached the failed state")) continue;
        checks.expect(loop.outputs().status == status_calibrate_range,
                      label + ": status " + hex(loop.outputs().status));
        checks.expect(watch.highest_state == st_calibrate,
                      label + ": went as far as state " + std::to_string(watch.highest_state));

        // stays failed, with only that slicer flagged
        run_until(loop, watch, 2000, [] { return false; });
        uint32_t status = loop.read_register(reg_status);
        checks.expect(((status >> 16) & 0xFF) == (1u << trial.slicer),
                      label + ": calibration flags " + hex((status >> 16) & 0xFF));
        checks.expect(loop.outputs().state == st_failed && loop.outputs().status == status_calibrate_range,
                      label + ": left the failed state");
        checks.expect(!watch.lock_seen, label + ": lock asserted");
        checks.expect(!loop.outputs().cal_en, label + ": cal_en left high");
    }
}

// 4. Common mode late, never, and with a drop inside the 64 cycles
void case_common_mode(Checks& checks) {
    KnownLane lane;
    {
        ClosedLoop loop(known_parameters(lane), quiet_conditions(41));
        loop.set_cm_ok([](long long since) { return since >= late_cm_ok_cycles; });
        loop.power_on();
        Watch watch;
        long long calibrating = run_until(loop, watch, late_cm_ok_cycles + 1000,
                                          [&] { return loop.outputs().state == st_calibrate; });
        checks.expect(calibrating >= late_cm_ok_cycles + 64 && calibrating <= late_cm_ok_cycles + 68,
                      "late cm_ok: calibration started at cycle " + std::to_string(calibrating));
        long long lock = run_to_lock(loop, watch);
        checks.expect(lock > 0, "late cm_ok: no lock");
        checks.expect(watch.statuses == wake_up_order, "late cm_ok: status codes " + join(watch.statuses, true));
    }
    {
        ClosedLoop loop(known_parameters(lane), quiet_conditions(42));
        loop.set_cm_ok([](long long) { return false; });
        loop.power_on();
        Watch watch;
        long long failed = run_until(loop, watch, power_up_timeout_cycles + 1000,
                                     [&] { return loop.outputs().state == st_failed; });
        checks.expect(failed >= power_up_timeout_cycles && failed <= power_up_timeout_cycles + 4,
                      "no cm_ok: failed at cycle " + std::to_string(failed));
        checks.expect(loop.outputs().status == status_power_up_timeout,
                      "no cm_ok: status " + hex(loop.outputs().status));
        checks.expect(watch.highest_state == st_power_up && !watch.lock_seen, "no cm_ok: left the power-up wait");
        figure("power_up_timeout_ms", failed * 4e-6);
    }
    {
        // high from 100, low for 3 cycles at 150, high again from 153
        ClosedLoop loop(known_parameters(lane), quiet_conditions(43));
        loop.set_cm_ok([](long long since) { return since >= 100 && (since < 150 || since >= 153); });
        loop.power_on();
        Watch watch;
        long long calibrating =
            run_until(loop, watch, 1000, [&] { return loop.outputs().state == st_calibrate; });
        checks.expect(calibrating >= 153 + 64 && calibrating <= 153 + 68,
                      "cm_ok drop: calibration started at cycle " + std::to_string(calibrating));
    }
}

// Fresh loop taken to a state of the sequence; the failed state comes from a
// short power-up time-out with no common mode
std::unique_ptr<ClosedLoop> loop_in_state(int state, const KnownLane& lane, uint64_t seed, Checks& checks) {
    auto loop = std::make_unique<ClosedLoop>(known_parameters(lane), quiet_conditions(seed));
    if (state == st_failed) loop->set_cm_ok([](long long) { return false; });
    loop->power_on();
    loop->write_register(reg_scratch, 0x5A5A1234);
    if (state == st_failed) loop->write_register(reg_power_up_timeout, 1000);
    Watch watch;
    long long reached = run_until(*loop, watch, lock_limit, [&] { return loop->outputs().state == state; });
    if (!checks.expect(reached > 0, "state " + std::to_string(state) + " never reached")) return nullptr;

    // a little way into the state, well short of its end
    int extra = state == st_power_up || state == st_failed ? 10 : state == st_locked ? 200 : 40;
    for (int i = 0; i < extra && loop->outputs().state == state; ++i) loop->cycle();
    checks.expect(loop->outputs().state == state, "state " + std::to_string(state) + " left too early");
    loop->set_cm_ok(warm_cm_ok);
    return loop;
}

// After a release, the sequence must run again from the common-mode wait to lock
void check_restart(Checks& checks, ClosedLoop& loop, const std::string& label) {
    Watch watch;
    watch.add(loop.outputs());
    long long lock = run_to_lock(loop, watch);
    checks.expect(lock > 0, label + ": no lock after release");
    checks.expect(watch.statuses == wake_up_order, label + ": status codes " + join(watch.statuses, true));
}

const std::vector<int> every_state{st_power_up, st_calibrate, st_acquire,  st_search,
                                   st_track,    st_lock_window, st_locked, st_failed};

// 5. pd in every state, cleared without a clock, released with the clock stopped
void case_power_down(Checks& checks) {
    KnownLane lane;
    for (int state : every_state) {
        std::string label = "pd in state " + std::to_string(state);
        auto loop = loop_in_state(state, lane, 50 + state, checks);
        if (!loop) continue;

        LogicOutputs out = loop->set_pd(true);
        checks.expect(out.state == st_off && out.status == 0 && !out.lock && !out.cal_en,
                      label + ": state " + std::to_string(out.state) + ", status " + hex(out.status) +
                          ", lock " + std::to_string(out.lock) + " without a clock edge");

        // clock stopped through pd and for a while after its release
        loop->stop_clock(2500);
        out = loop->set_pd(false);
        checks.expect(out.state == st_off && out.status == 0 && !out.lock,
                      label + ": released without a clock, state " + std::to_string(out.state));
        loop->stop_clock(2500);

        // the integral was cleared with the rest, and the register block kept
        uint32_t integral = loop->read_register(reg_integral);
        checks.expect(integral == 0, label + ": integral " + std::to_string(static_cast<int32_t>(integral)) +
                                         " after release");
        checks.expect(loop->read_register(reg_scratch) == 0x5A5A1234, label + ": register block lost");
        check_restart(checks, *loop, label);
        checks.expect(loop->invalid_controls() == 0, label + ": controls that do not decode");
    }
}

// 6. rst_n in every state: reset values and code 0's controls at once
void case_reset(Checks& checks) {
    KnownLane lane;
    for (int state : every_state) {
        std::string label = "rst_n in state " + std::to_string(state);
        auto loop = loop_in_state(state, lane, 60 + state, checks);
        if (!loop) continue;

        auto check_reset_values = [&](const LogicOutputs& out, const std::string& when) {
            bool values = out.state == st_off && out.status == 0 && !out.lock && !out.cal_en && out.dac_code == 0 &&
                          out.trim == 0 && out.word == 0 && !out.word_valid && out.pi_code == 0 &&
                          out.reg_rdata == 0;
            checks.expect(values, label + ": outputs not at their reset values " + when);
            checks.expect(out.pi_sel == reset_pi_sel && out.pi_wt == reset_pi_wt,
                          label + ": interpolator controls " + hex(out.pi_sel) + " " + when);
            bool decoded = true;
            for (int s = 0; s < 4; ++s) {
                try {
                    decoded = decoded && model::slice_code(out.pi_sel, out.pi_wt, s) == 16 * s;
                } catch (const std::runtime_error&) {
                    decoded = false;
                }
            }
            checks.expect(decoded, label + ": slices not at codes 0, 16, 32, 48 " + when);
        };

        long long invalid = loop->invalid_controls();
        check_reset_values(loop->set_reset(true), "without a clock");
        for (int i = 0; i < 8; ++i) loop->cycle();
        check_reset_values(loop->outputs(), "with the clock running");
        loop->set_reset(false);

        checks.expect(loop->read_register(reg_scratch) == 0, label + ": scratch register kept through reset");
        checks.expect(loop->read_register(reg_acquire_kp) == default_acquire_kp,
                      label + ": acquisition gain not back at its default");
        check_restart(checks, *loop, label);
        checks.expect(loop->invalid_controls() == invalid, label + ": controls that do not decode");
    }
}

// 7. Trained threshold against 2L/3 of known levels: between codes and on one
void case_threshold(Checks& checks) {
    struct Level {
        double codes;
        bool on_code;
    };
    for (Level level : {Level{21.3, false}, Level{24.0, true}, Level{18.2, false}}) {
        KnownLane lane;
        lane.outer_level = level.codes * lane.dac_step;
        char label[64];
        std::snprintf(label, sizeof label, "outer level %.1f mV (%.1f codes)", lane.outer_level * 1e3, level.codes);
        ClosedLoop loop(known_parameters(lane), quiet_conditions(70 + static_cast<int>(level.codes)));
        loop.power_on();
        Watch watch;
        if (!checks.expect(run_to_lock(loop, watch) > 0, std::string(label) + ": no lock")) continue;
        check_threshold(checks, loop, lane, label);

        // the bracket: the code before the crossing at or above N/8, the crossing below
        uint32_t dac = loop.read_register(reg_dac);
        uint32_t counts = loop.read_register(reg_search);
        int crossing = (dac >> 8) & 0x1F;
        int above = counts & 0xFFF, below = (counts >> 16) & 0xFFF;
        int first = static_cast<int>(std::ceil(level.codes));
        bool bracket = level.on_code ? crossing == first || crossing == first + 1 : crossing == first;
        checks.expect(bracket, std::string(label) + ": crossing code " + std::to_string(crossing));
        checks.expect(above >= search_decisions / 8 && below < search_decisions / 8,
                      std::string(label) + ": counts " + std::to_string(above) + " and " + std::to_string(below));
    }
}

// 8. No data. From wake-up the CTLE offset is the residual, which calibration
// cannot see. After training, the slicers keep residuals of one sign, larger
// on the edge slicers, so a quiet line balances early and late votes and its
// pooled edge agreement passes; only the split by polarity keeps lock low.
void case_noise_only(Checks& checks) {
    for (int sign : {1, -1}) {
        std::string label = sign > 0 ? "positive residuals" : "negative residuals";
        {
            KnownLane lane;
            lane.ctle_offset = sign * 2.0e-3;
            Conditions conditions = quiet_conditions(sign > 0 ? 81 : 82);
            conditions.victim_on = false;
            ClosedLoop loop(known_parameters(lane), conditions);
            loop.power_on();
            Watch watch;
            run_until(loop, watch, noise_cycles, [] { return false; });
            checks.expect(!watch.lock_seen, label + ", from wake-up: lock asserted");
            checks.expect(watch.highest_state < st_locked, label + ", from wake-up: reached the locked state");
            std::printf("noise from wake-up, %s: status %s after %lld cycles\n", label.c_str(),
                        hex(loop.outputs().status).c_str(), noise_cycles);
        }
        {
            KnownLane lane;
            ClosedLoop loop(known_parameters(lane), quiet_conditions(sign > 0 ? 83 : 84));
            loop.power_on();
            Watch watch;
            if (!checks.expect(run_to_lock(loop, watch) > 0, label + ", after training: no lock")) continue;

            // residuals on top of what the trims cancel: lower switching points read more ones
            KnownLane quiet = lane;
            for (int n = 0; n < model::slicer_count; ++n) {
                double residual = n == model::e90 || n == model::e270 ? edge_residual : data_residual;
                quiet.offset[n] -= sign * residual;
            }
            Conditions conditions = quiet_conditions(sign > 0 ? 85 : 86);
            conditions.victim_on = false;
            loop.replace_lane(known_parameters(quiet), conditions);

            bool asserted = false;
            for (long long i = 0; i < noise_cycles; ++i)
                if (loop.cycle().lock && i >= noise_judge_after) asserted = true;
            checks.expect(!asserted, label + ", after training: lock asserted on noise");
            uint32_t negative = loop.read_register(reg_lock_negative), positive = loop.read_register(reg_lock_positive);
            std::printf("noise after training, %s: positive %u (misses %u), negative %u (misses %u)\n",
                        label.c_str(), positive & 0x3FFF, positive >> 16, negative & 0x3FFF, negative >> 16);
        }
    }
}

struct Case {
    const char* name;
    void (*body)(Checks&);
};

const Case cases[] = {
    {"wake_up", case_wake_up},       {"ppm", case_ppm},       {"calibration_fails", case_calibration_fails},
    {"common_mode", case_common_mode}, {"power_down", case_power_down}, {"reset", case_reset},
    {"threshold", case_threshold},   {"noise_only", case_noise_only},
};

}  // namespace

int main(int argc, char** argv) {
    fs::path folder = std::getenv("SIGNOFF_DIR") ? fs::path(std::getenv("SIGNOFF_DIR")) : fs::path("build/logicbench");
    std::set<std::string> only;
    for (int i = 1; i < argc; ++i) {
        std::string argument = argv[i];
        if (argument == "--dir" && i + 1 < argc) folder = argv[++i];
        else if (argument == "--seed" && i + 1 < argc) seed_offset = std::stoull(argv[++i]);
        else only.insert(argument);
    }
    for (const auto& name : only) {
        bool known = false;
        for (const Case& c : cases) known = known || name == c.name;
        if (!known) {
            std::fprintf(stderr, "logicbench: no case %s\n", name.c_str());
            return 2;
        }
    }

    int failures = 0, checks = 0;
    try {
        for (const Case& c : cases) {
            if (!only.empty() && !only.count(c.name)) continue;
            double start = own_cpu_seconds();
            Checks case_checks;
            c.body(case_checks);
            for (const auto& what : case_checks.failed()) std::printf("FAIL %s: %s\n", c.name, what.c_str());
            std::printf("case %s: %d checks, %d failed, %.1f CPU-s\n", c.name, case_checks.count(),
                        case_checks.failures(), own_cpu_seconds() - start);
            std::fflush(stdout);
            failures += case_checks.failures();
            checks += case_checks.count();
        }
        figure("failures", failures);
        figure("checks", checks);

        if (only.empty()) {
            ResetFigure reset = run_reset_test(folder);
            figure("reset_checks", reset.checks);
            figure("reset_unknown_outputs", reset.unknown_outputs);
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logicbench: %s\n", error.what());
        return 1;
    }
    figure("cpu_s", own_cpu_seconds());
    return 0;
}
