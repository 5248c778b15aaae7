// The Verilated logic on a clean model lane
#include <cmath>

#include "analog.hpp"
#include "bench.hpp"
#include "check.hpp"
#include "controls.hpp"
#include "decks.hpp"
#include "logic.hpp"
#include "measures.hpp"
#include "receiver.hpp"

using namespace jaspra;
using namespace jaspra::model;

namespace {

// Triangle pulse over two UI peaking at 300 mV, so the eye is 200 mV at
// the peak and every transition crosses zero half way between two symbols
Parameters clean_lane() {
    Parameters p;
    p.victim.step = ui / 64;
    for (int i = 0; i <= 128; ++i) p.victim.volts.push_back(0.3 * (64 - std::abs(i - 64)) / 64);
    for (int c = 0; c < pi_codes; ++c) p.pi_delay[c] = 200e-12 + c * pi_step;
    for (int c = 0; c < dac_codes; ++c) p.dac_volts[c] = c * 0.014;
    p.trim_up = p.trim_down = 2.35e-3;
    p.offset = {9.4e-3, -13.1e-3, 4.2e-3, -6.7e-3, 16.8e-3, -2.5e-3, 11.3e-3, -19.2e-3};
    p.ctle_noise_rms = 0.5e-3;
    p.slicer_noise_rms = 0.5e-3;
    return p;
}

struct Bench {
    Bench(const Parameters& p, const Conditions& c)
        : logic(make_rx_logic()), lane(p, c, {victim_levels(127), true}, {}, {}), receiver(*logic, lane) {
        receiver.wake_up();
    }
    long long until_lock(long long limit) {
        while (receiver.cycles() < limit)
            if (receiver.cycle().lock) return receiver.cycles();
        return -1;
    }
    std::unique_ptr<Logic> logic;
    Lane lane;
    Receiver receiver;
};

}  // namespace

TEST(model_logic_trains_and_locks_on_a_clean_lane) {
    Parameters p = clean_lane();
    Conditions c;
    c.aggressors_on = false;
    Bench bench(p, c);
    long long lock = bench.until_lock(50000);
    CHECK(lock > 0);

    // every slice decodes to the logic's own code, 16 apart
    SymbolChecker checker(victim_levels(127));
    for (int i = 0; i < 4000; ++i) {
        const LogicOutputs& out = bench.receiver.cycle();
        const Controls& controls = bench.receiver.controls();
        CHECK(controls.slice_code[0] == out.pi_code);
        for (int s = 1; s < 4; ++s) CHECK(controls.slice_code[s] == (out.pi_code + 16 * s) % 64);
        CHECK(out.lock);
        if (out.word_valid)
            for (int level : word_levels(out.word)) checker.add(level);
    }
    CHECK(checker.compared() > 30000);
    CHECK(checker.errors() == 0);

    // trims cancel the offsets within one step, the threshold sits near 2/3 of 300 mV
    const Controls& controls = bench.receiver.controls();
    for (int n = 0; n < slicer_count; ++n) {
        double residual = p.offset[n] + controls.trim[n] * p.trim_up;
        CHECK(std::fabs(residual) <= p.trim_up);
    }
    CHECK(std::abs(controls.dac_code - 14) <= 1);

    // the ck0 slice samples within a few steps of the pulse peak, one UI after launch
    double t = bench.lane.sample_time(0, 0);
    double phase = t - bench.lane.symbol_at(t) * ui;
    CHECK(std::fabs(phase - ui) < 4 * pi_step);
}

// Noise-free, every symmetric crossing of the triangle lies half way between
// two symbols, and only the residual offsets of the edge slicers move them,
// by a fraction of a step. Each code then votes nearly all one way. Lock must
// come at the first window and hold with the best phase anywhere between two
// codes.
TEST(model_logic_holds_lock_noise_free_between_codes) {
    for (int tenth = 0; tenth < 10; ++tenth) {
        Parameters p = clean_lane();
        for (int c = 0; c < pi_codes; ++c) p.pi_delay[c] = 200e-12 + (c - tenth / 10.0) * pi_step;
        Conditions c;
        c.noise = false;
        c.aggressors_on = false;
        Bench bench(p, c);
        long long lock = bench.until_lock(50000);
        CHECK(lock > 0 && lock < 4000);
        LockWatch watch;
        watch.add(true);
        for (int i = 0; i < 8192; ++i) watch.add(bench.receiver.cycle().lock);
        CHECK(watch.losses() == 0);
        CHECK(bench.receiver.outputs().lock);
    }
}

TEST(model_train_reports_codes_and_lock_losses) {
    TrainedCodes trained = train(clean_lane());
    CHECK(trained.lock_losses == 0);
    CHECK(trained.lock_time > 5e-6 && trained.lock_time < 50e-6);
    CHECK(std::abs(trained.dac_code - 14) <= 1);
    CHECK(trained.pi_code >= 0 && trained.pi_code < pi_codes);
}

TEST(model_logic_stays_unlocked_on_noise) {
    Parameters p = clean_lane();
    p.ctle_offset = 2e-3;
    Conditions c;
    c.victim_on = false;
    c.aggressors_on = false;
    Bench bench(p, c);
    CHECK(bench.until_lock(16384) < 0);
}

TEST(model_receiver_delays_the_window_by_two_cycles) {
    // a stand-in logic that records what it is given
    struct Recorder : Logic {
        LogicOutputs settle(const LogicInputs&) override { return {}; }
        LogicOutputs clock(const LogicInputs& inputs) override {
            seen.push_back(inputs.dout);
            return {};
        }
        std::vector<uint32_t> seen;
    };
    Parameters p = clean_lane();
    Conditions c;
    c.noise = false;
    p.offset.fill(0);
    Recorder recorder;
    Lane lane(p, c, {{3, 3, 3, 3, 3, 3, 3, 3, -3, -3, -3, -3, -3, -3, -3, -3}, true}, {}, {});
    Receiver receiver(recorder, lane);
    receiver.wake_up();
    for (int k = 0; k < 6; ++k) receiver.cycle();
    // nothing arrives at the first two edges, then every window in order
    CHECK(recorder.seen[0] == 0 && recorder.seen[1] == 0);
    CHECK(recorder.seen[2] != 0);
    CHECK(recorder.seen[2] != recorder.seen[3]);
    CHECK(recorder.seen[2] == recorder.seen[4]);
}
