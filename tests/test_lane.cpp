// Known answers for the lane bench measurements
#include <cmath>

#include "check.hpp"
#include "lane.hpp"

using namespace jaspra;

namespace {

constexpr double ui = 500e-12;

// First-order step of height A starting at t0 on a 0.5 ps grid
Waveform exponential_step(double height, double t0, double tau, double offset) {
    Waveform wave;
    wave.names = {"time", "eye"};
    wave.columns.resize(2);
    for (double t = 0; t <= 12e-9; t += 0.5e-12) {
        wave.columns[0].push_back(t);
        wave.columns[1].push_back(offset + (t > t0 ? height * (1 - std::exp(-(t - t0) / tau)) : 0.0));
    }
    return wave;
}

// clk250 rising at 4 and 8 ns. The first word holds from 3.85 to 4.005 ns
// and the second from 7.85 to 8.005 ns, with a bubble pattern in between, so
// only a sample taken within 150 ps before the edge and 5 ps after it reads
// both words.
Waveform two_words(const std::vector<int>& first, const std::vector<int>& second) {
    Waveform wave;
    wave.names = {"time", "clk250"};
    for (int bit = 0; bit < 24; ++bit) wave.names.push_back("dout" + std::to_string(bit));
    wave.columns.resize(wave.names.size());

    auto bits_of = [](int level) {
        if (level == 3) return std::vector<int>{1, 1, 1};
        if (level == 1) return std::vector<int>{0, 1, 1};
        if (level == -1) return std::vector<int>{0, 0, 1};
        if (level == -3) return std::vector<int>{0, 0, 0};
        return std::vector<int>{1, 0, 1};  // bubble
    };
    const std::vector<int> garbage(8, 0);
    for (double t = 0; t <= 10e-9; t += 1e-12) {
        wave.columns[0].push_back(t);
        double phase = std::fmod(t + 1e-15, 4e-9);
        wave.columns[1].push_back(phase >= 2e-9 ? 0.0 : 1.8);
        bool first_valid = t >= 3.85e-9 && t < 4.005e-9;
        bool second_valid = t >= 7.85e-9 && t < 8.005e-9;
        const std::vector<int>& word = first_valid ? first : second_valid ? second : garbage;
        for (int symbol = 0; symbol < 8; ++symbol) {
            auto bits = bits_of(word[symbol]);
            wave.columns[1 + 3 * symbol + 1].push_back(1.8 * bits[2]);  // lower
            wave.columns[1 + 3 * symbol + 2].push_back(1.8 * bits[1]);  // middle
            wave.columns[1 + 3 * symbol + 3].push_back(1.8 * bits[0]);  // upper
        }
    }
    return wave;
}

}  // namespace

TEST(pulse_peak_of_first_order_step) {
    // tau = UI: the pulse peaks one UI after the step at A (1 - 1/e)
    PulsePeak peak = pulse_peak(exponential_step(0.3, 10e-9, ui, 0.0), "eye", 10e-9, ui, 1.5e-9);
    CHECK_NEAR(peak.height, 0.3 * (1 - std::exp(-1.0)), 0.3e-3);
    CHECK_NEAR(peak.delay, ui, 2e-12);
}

TEST(pulse_peak_ignores_a_standing_offset) {
    PulsePeak peak = pulse_peak(exponential_step(0.3, 10e-9, 2 * ui, 0.25), "eye", 10e-9, ui, 1.5e-9);
    CHECK_NEAR(peak.height, 0.3 * (1 - std::exp(-0.5)), 0.3e-3);
    CHECK_NEAR(peak.delay, ui, 2e-12);
}

TEST(pulse_peak_of_a_delayed_step) {
    // the step starts 180 ps after the symbol, so its pulse peaks 680 ps after the symbol
    PulsePeak peak = pulse_peak(exponential_step(0.3, 10.18e-9, ui, 0.0), "eye", 10e-9, ui, 1.5e-9);
    CHECK_NEAR(peak.height, 0.3 * (1 - std::exp(-1.0)), 0.3e-3);
    CHECK_NEAR(peak.delay, 680e-12, 2e-12);
}

TEST(pulse_peak_rejects_falling_step_and_bad_span) {
    CHECK_THROWS(pulse_peak(exponential_step(-0.3, 10e-9, ui, 0.0), "eye", 10e-9, ui, 1.5e-9));
    CHECK_THROWS(pulse_peak(exponential_step(0.3, 10e-9, ui, 0.0), "eye", 10e-9, ui, 0.2e-9));
    CHECK_THROWS(pulse_peak(exponential_step(0.3, 10e-9, ui, 0.0), "missing", 10e-9, ui, 1.5e-9));
}

TEST(phase_code_lands_on_target_modulo_period) {
    std::vector<double> delays;
    for (int code = 0; code < 64; ++code) delays.push_back(500e-12 + code * 15.625e-12);

    // 625 + 15.625 c = 751 (mod 1000) gives c = 8, 1 ps early
    PhaseChoice choice = nearest_phase_code(delays, 125e-12, 10e-9 + 1751e-12, 1e-9);
    CHECK(choice.code == 8);
    CHECK_NEAR(choice.error, -1e-12, 1e-15);

    // across the wrap: 625 + 15.625 c = 1600 gives c = 62, 6.25 ps early
    choice = nearest_phase_code(delays, 125e-12, 600e-12, 1e-9);
    CHECK(choice.code == 62);
    CHECK_NEAR(choice.error, -6.25e-12, 1e-15);
}

TEST(phase_code_picks_smaller_error_in_either_order) {
    // code errors of +3 ps and -2 ps
    PhaseChoice choice = nearest_phase_code({103e-12, 98e-12}, 0, 100e-12, 1e-9);
    CHECK(choice.code == 1);
    CHECK_NEAR(choice.error, -2e-12, 1e-15);
    choice = nearest_phase_code({98e-12, 103e-12}, 0, 100e-12, 1e-9);
    CHECK(choice.code == 0);
    CHECK_THROWS(nearest_phase_code({}, 0, 0, 1e-9));
    CHECK_THROWS(nearest_phase_code({NAN}, 0, 0, 1e-9));
}

TEST(threshold_code_nearest_two_thirds) {
    std::vector<double> thresholds;
    for (int code = 0; code < 32; ++code) thresholds.push_back(code * 14.02e-3);
    CHECK(nearest_code(thresholds, 2.0 / 3.0 * 315.38e-3) == 15);
    CHECK(nearest_code({0.20, 0.23}, 0.22) == 1);
    CHECK(nearest_code({0.23, 0.20}, 0.22) == 0);
    CHECK_THROWS(nearest_code({}, 0.1));
}

TEST(words_decode_oldest_symbol_first) {
    std::vector<int> first = {3, 1, -1, -3, 3, -3, 1, -1};
    std::vector<int> second = {-1, 1, -3, 3, -3, -1, 1, 3};
    Words words = read_words(two_words(first, second), 0.9, 1e-9);
    CHECK(words.levels.size() == 16u);
    CHECK(words.bubbles == 0);
    for (int symbol = 0; symbol < 8; ++symbol) {
        CHECK(words.levels[symbol] == first[symbol]);
        CHECK(words.levels[8 + symbol] == second[symbol]);
    }
}

TEST(words_count_bubbles_and_need_every_bit) {
    std::vector<int> first = {3, 0, -1, -3, 3, -3, 1, -1};
    Words words = read_words(two_words(first, first), 0.9, 1e-9);
    CHECK(words.bubbles == 2);
    CHECK(words.levels[1] == 0);

    Waveform wave = two_words(first, first);
    wave.names.pop_back();
    wave.columns.pop_back();
    CHECK_THROWS(read_words(wave, 0.9, 1e-9));
}

TEST(rising_edges_found_and_falling_ignored) {
    Waveform wave;
    wave.names = {"time", "clock"};
    wave.columns = {{0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9}, {0, 1.8, 1.8, 0, 0, 1.8}};
    std::vector<double> edges = rising_edges(wave, "clock", 0.9, 0, 5e-9);
    CHECK(edges.size() == 2u);
    CHECK_NEAR(edges[0], 0.5e-9, 1e-15);
    CHECK_NEAR(edges[1], 4.5e-9, 1e-15);
    CHECK(rising_edges(wave, "clock", 0.9, 1e-9, 5e-9).size() == 1u);
    CHECK_THROWS(rising_edges(wave, "none", 0.9, 0, 5e-9));
}

namespace {

// Eye node at a known value for each symbol, clocks rising at the pulse
// peaks of even (ck0b) and odd (ck180b) symbols
Waveform sampled_lane(const std::vector<int>& sent, double peak_delay, double clock_offset) {
    Waveform wave;
    wave.names = {"time", "eye", "ck0b", "ck180b"};
    wave.columns.resize(4);
    double first = 10e-9;
    for (double t = 0; t <= first + (sent.size() + 4) * ui; t += 5e-12) {
        wave.columns[0].push_back(t);
        long symbol = std::lround(std::floor((t - first - peak_delay + ui / 2) / ui));
        int level = symbol >= 0 && symbol < static_cast<long>(sent.size()) ? sent[symbol] : 0;
        wave.columns[1].push_back(0.1 * level + 0.001 * (symbol % 3));
        double phase = std::fmod(t - first - peak_delay - clock_offset + 100 * ui, 2 * ui);
        wave.columns[2].push_back(phase < ui ? 1.8 : 0.0);
        wave.columns[3].push_back(phase < ui ? 0.0 : 1.8);
    }
    return wave;
}

}  // namespace

TEST(eye_gathers_one_sample_a_symbol) {
    std::vector<int> sent = {3, -1, 1, -3, -3, 1, 3, -1, 1, 3};
    EyeSamples samples = gather_eye(sampled_lane(sent, 720e-12, 0), {"ck0b", "ck180b"}, 0.9, "eye", 10e-9,
                                    720e-12, ui, sent);
    CHECK(samples.values.size() == sent.size());
    for (std::size_t i = 0; i < samples.values.size(); ++i) {
        int level = samples.levels[i];
        CHECK(std::fabs(samples.values[i] - 0.1 * level) < 0.0025);
    }
    // ck0b edges give the even symbols first, in order
    CHECK(samples.levels[0] == 3 && samples.levels[1] == 1 && samples.levels[5] == -1);
    CHECK(samples.symbols[0] == 0 && samples.symbols[1] == 2 && samples.symbols[4] == 8 && samples.symbols[5] == 1);

    // each at its own clock edge, the symbol's peak: 10 ns + k UI + 720 ps
    CHECK(samples.instants.size() == sent.size() && samples.symbols.size() == sent.size());
    for (std::size_t i = 0; i < samples.instants.size(); ++i)
        CHECK(std::fabs(samples.instants[i] - (10e-9 + samples.symbols[i] * ui + 720e-12)) < 6e-12);
}

TEST(eye_gathering_fails_on_a_missing_or_doubled_sample) {
    std::vector<int> sent = {3, -1, 1, -3, -3, 1, 3, -1, 1, 3};
    Waveform wave = sampled_lane(sent, 720e-12, 0);
    // one clock alone leaves every odd symbol without a sample
    CHECK_THROWS(gather_eye(wave, {"ck0b"}, 0.9, "eye", 10e-9, 720e-12, ui, sent));
    // the same clock twice samples every even symbol twice
    CHECK_THROWS(gather_eye(wave, {"ck0b", "ck0b"}, 0.9, "eye", 10e-9, 720e-12, ui, sent));
    CHECK_THROWS(gather_eye(wave, {"ck0b", "missing"}, 0.9, "eye", 10e-9, 720e-12, ui, sent));
    // a run that stops before the last symbol is sampled
    std::vector<int> longer = sent;
    longer.resize(sent.size() + 8, 1);
    CHECK_THROWS(gather_eye(wave, {"ck0b", "ck180b"}, 0.9, "eye", 10e-9, 720e-12, ui, longer));
}

TEST(threshold_margins_known_answer) {
    // levels at -0.30, -0.10, +0.10, +0.30 with spreads that differ on every side
    std::vector<double> samples = {0.28, 0.33, 0.12, 0.07, -0.09, -0.13, -0.31, -0.26};
    std::vector<int> levels = {3, 3, 1, 1, -1, -1, -3, -3};
    Margins margins = threshold_margins(samples, levels, 0.2);
    CHECK_NEAR(margins.upper.above, 0.08, 1e-12);
    CHECK_NEAR(margins.upper.below, 0.08, 1e-12);
    CHECK_NEAR(margins.middle.above, 0.07, 1e-12);
    CHECK_NEAR(margins.middle.below, 0.09, 1e-12);
    CHECK_NEAR(margins.lower.above, 0.07, 1e-12);
    CHECK_NEAR(margins.lower.below, 0.06, 1e-12);

    // a +1 read above the upper threshold gives a negative margin below it
    samples[2] = 0.21;
    CHECK_NEAR(threshold_margins(samples, levels, 0.2).upper.below, -0.01, 1e-12);

    CHECK_THROWS(threshold_margins(samples, {3, 3, 1}, 0.2));
    CHECK_THROWS(threshold_margins({0.3, 0.1}, {3, 1}, 0.2));
    CHECK_THROWS(threshold_margins({0.3, 0.1, -0.3}, {3, 2, -3}, 0.2));
}

TEST(baseline_and_peak_to_peak) {
    Waveform wave;
    wave.names = {"time", "eye"};
    wave.columns.resize(2);
    for (double t = 0; t <= 20e-9; t += 10e-12) {
        wave.columns[0].push_back(t);
        double value = t < 1e-9 ? 0.05 : t < 10e-9 ? 0.3e-3 : 0.2 * std::sin(2e9 * M_PI * t) + 0.1;
        wave.columns[1].push_back(value);
    }
    CHECK_NEAR(lead_in_baseline(wave, "eye", 10e-9), 0.3e-3, 1e-6);
    CHECK_NEAR(peak_to_peak(wave, "eye", 12e-9, 19.9e-9), 0.4, 1e-3);
    CHECK_NEAR(peak_to_peak(wave, "eye", 2e-9, 9e-9), 0.0, 1e-12);
    CHECK_THROWS(lead_in_baseline(wave, "eye", 1e-9));
    CHECK_THROWS(peak_to_peak(wave, "eye", 12e-9, 21e-9));
    CHECK_THROWS(peak_to_peak(wave, "eye", 12e-9, 11e-9));
}

namespace {

// 1.8 V rail, a supply current, and a 1 GHz clock input that takes in 0.2 pC
// on each rising edge and gives it back on each falling one
Waveform powered(double supply_amps) {
    Waveform wave;
    wave.names = {"time", "rail", "isupply", "ick", "iref_in"};
    wave.columns.resize(5);
    for (double t = 0; t <= 20e-9; t += 1e-12) {
        double phase = std::fmod(t, 1e-9);
        double clock = phase < 100e-12 ? 2e-3 : phase >= 500e-12 && phase < 600e-12 ? -2e-3 : 0.0;
        wave.columns[0].push_back(t);
        wave.columns[1].push_back(1.8);
        wave.columns[2].push_back(supply_amps);
        wave.columns[3].push_back(clock);
        wave.columns[4].push_back(20e-6);
    }
    return wave;
}

}  // namespace

TEST(energy_known_answers) {
    // 5 mA at 1.8 V over 4 Gb/s
    CHECK_NEAR(energy_per_bit(powered(5e-3), "rail", "isupply", {}, 2e-9, 18e-9, 4e9), 2.25e-12, 1e-16);

    // the clock adds 0.2 pC a nanosecond at 1.8 V (0.09 pJ/bit), iref 20 uA (0.009 pJ/bit)
    double with_inputs = energy_per_bit(powered(5e-3), "rail", "isupply", {"ick", "iref_in"}, 2e-9, 18e-9, 4e9);
    CHECK_NEAR(with_inputs, 2.25e-12 + 0.09e-12 + 0.009e-12, 2e-16);

    // the rail voltage comes from the waveform
    Waveform low = powered(5e-3);
    for (double& volts : low.columns[1]) volts = 1.71;
    CHECK_NEAR(energy_per_bit(low, "rail", "isupply", {}, 2e-9, 18e-9, 4e9), 2.1375e-12, 1e-16);

    CHECK_THROWS(energy_per_bit(powered(-5e-3), "rail", "isupply", {}, 2e-9, 18e-9, 4e9));
    CHECK_THROWS(energy_per_bit(powered(5e-3), "rail", "isupply", {}, 2e-9, 21e-9, 4e9));
    CHECK_THROWS(energy_per_bit(powered(5e-3), "rail", "isupply", {"missing"}, 2e-9, 18e-9, 4e9));
}
