#include "blocks.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <future>
#include <sstream>
#include <stdexcept>

#include "agreement.hpp"
#include "decks.hpp"
#include "pwl.hpp"
#include "spice.hpp"
#include "tasks.hpp"
#include "waveform.hpp"

namespace fs = std::filesystem;

namespace jaspra::model {

namespace {

// Steps of the three transmitters, one after the other. The aggressors go
// first because their tails die out within a few UI, while the victim's
// low-frequency tail still moves by about 1.5 mV a UI after 7 ns. The first
// step waits 3 ns for the slicers' clocked load to settle from the operating
// point. The run that places the clocks needs the victim alone.
constexpr double far_launch = 3e-9;
constexpr double near_launch = 10.5e-9;
constexpr double victim_launch = 18e-9;
constexpr double pulse_span = 7e-9;

// The victim's pulse is still about 1.6 mV 7 ns after launch and falls by only
// 13 % a UI, so its tail is kept for 17 ns. Cut at 7 ns, the missing tail
// left up to 6.6 mV of wander on the quiet samples at typical.
constexpr double victim_span = 17e-9;
constexpr double pulse_stop = victim_launch + victim_span + 0.5e-9;
constexpr double lone_victim_launch = 3e-9;
constexpr double lone_victim_stop = 10.5e-9;

// Bench slice clocks, close to the clock buffers' output in the slow lane
// (57 ps from 10 to 90 %, 524 ps between half-rail crossings)
constexpr double slice_clock_ramp = 70e-12;
constexpr double slice_clock_high = 524e-12;

// The bench's ck0b rises this long after the balance point of the pulse
// with the slicers in reset. The logic trains 6 to 14 ps after that point,
// and the model must sample before the edge, because the clocked pulse
// drops right after it where the evaluating pairs take their charge.
constexpr double slice_clock_lead = 30e-12;

// Outer threshold in place: the DAC at code 14 on the eight clocked slicers
// behind the front end, with the victim's transmitter ramping slowly through
// the upper threshold (0.95 of the +3 level in 40 ns, 7 to 8 mV of eye a ns,
// 4 mV between the decisions of ck0b and ck180b). The ramp starts at the
// release, but the run covers only a window around the switching point.
constexpr int in_place_code = 14;
constexpr double in_place_release = 5e-9;
constexpr double in_place_slope = 0.95 / 40e-9;  // of the +3 level a second

// The window spans eye levels of 0.9 to 1.2 times the DAC's code 14 step,
// placed from the victim pulse to within about 1 %. Per clock, the gain in
// place was 0.98 to 1.08 on the extracted front end, and the slicer bench,
// which lacks the clocks' kick, gives up to 1.14.
constexpr double in_place_gain_low = 0.9;
constexpr double in_place_gain_high = 1.2;

// Rather than ramp up from zero, the transmitter steps within the first ns to
// the level the ramp has at the release and holds it until then. The eye
// creeps up to the ramp with a time constant of about 3.3 ns, 0.45 mV short
// 12 ns in, where the window opens, and 0.2 mV at 14 ns, both small against
// the 8 mV between one clock's decisions. A flip reads the eye at two such
// decisions, so the ramp moves by whole clock periods only: the edges then
// sample the eye where they would on the ramp from zero, and where the window
// lands does not move the reading.
constexpr double in_place_rise = 1e-9;
constexpr double in_place_settle = 12e-9;

// three decisions of the later clock past the window's top
constexpr double in_place_tail = 3.5e-9;

// A slicer's output is read this long after its clock edge, within the
// evaluation half-cycle and after the slowest decision
constexpr double decision_delay = 450e-12;

std::string two_digits(int value) {
    char text[8];
    std::snprintf(text, sizeof text, "%02d", value);
    return text;
}

std::map<std::string, double> run(const BlockRun& block, const fs::path& deck, const std::string& name,
                                  std::vector<std::string> outputs, double stop, double* seconds) {
    DeckRun deck_run;
    deck_run.root = block.root;
    deck_run.corner = block.corner;
    deck_run.folder = block.folder / name;
    deck_run.outputs = std::move(outputs);
    deck_run.stop_s = stop;
    fs::create_directories(deck_run.folder);
    return run_deck(deck, deck_run, seconds);
}

std::string step_transmitters(bool aggressors) {
    std::ostringstream out;
    Transmitter tx;
    tx.lead_in_s = aggressors ? victim_launch : lone_victim_launch;
    write_transmitter(out, "tx_v", "tx_vp", "tx_vn", tx, std::vector<int>(20, 3));

    // A lead-in of one second holds the common mode through the run.
    tx.lead_in_s = aggressors ? far_launch : 1;
    write_transmitter(out, "tx_a", "tx_ap", "tx_an", tx, std::vector<int>(50, 3));
    tx.lead_in_s = aggressors ? near_launch : 1;
    write_transmitter(out, "tx_b", "tx_bp", "tx_bn", tx, std::vector<int>(35, 3));
    return out.str();
}

// Transmitters of the listed lanes held at their common mode as DC sources,
// the victim's p side also the .noise input when ac_input is set
std::string held_transmitters(const std::vector<std::string>& lanes, bool ac_input) {
    std::ostringstream out;
    for (const std::string& lane : lanes)
        for (const char* side : {"p", "n"}) {
            bool input = ac_input && lane == "v" && side[0] == 'p';
            out << "Vtx_" << lane << "_" << side << " tx_" << lane << "_src_" << side << " 0 dc 0.9"
                << (input ? " ac 1" : "") << "\n"
                << "Rtx_" << lane << "_" << side << " tx_" << lane << "_src_" << side << " tx_" << lane << side
                << " 50\n";
        }
    return out.str();
}

std::string quiet_transmitters() { return held_transmitters({"v", "a", "b"}, true); }

// The victim steps within the first ns to a fraction of the +3 level, holds it
// until knee and then ramps on at in_place_slope; the aggressors hold
std::string ramp_transmitters(double held, double knee, double stop) {
    Transmitter tx;
    double top = source_p_volts(tx, 3) - tx.common_mode_v;
    double to = held + in_place_slope * (stop - knee);
    std::ostringstream out;
    out.precision(9);
    for (const char* side : {"p", "n"}) {
        double sign = side[0] == 'p' ? 1 : -1;
        double cm = tx.common_mode_v;
        out << "Vtx_v_" << side << " tx_v_src_" << side << " 0 pwl(0 " << cm << " " << in_place_rise << " "
            << cm + sign * held * top << " " << knee << " " << cm + sign * held * top << " " << stop << " "
            << cm + sign * to * top << ")\n"
            << "Rtx_v_" << side << " tx_v_src_" << side << " tx_v" << side << " " << transmitter_series_ohm << "\n";
    }
    out << held_transmitters({"a", "b"}, false);
    return out.str();
}

struct StepPulses {
    Pulse victim, far, near;
    Pulse victim_pad, far_pad, near_pad;
};

StepPulses run_steps(const BlockRun& block, const std::string& name, const std::string& title,
                     const std::string& receiver, bool aggressors, double* seconds) {
    fs::path folder = block.folder / name;
    fs::create_directories(folder);
    write_text(folder / "tx.spice", step_transmitters(aggressors));
    fs::path table = folder / "eye.txt";

    EyeTransient transient;
    transient.solver = "* KLU with shunts and a 10 ps ceiling, as in the lane\n.options klu rshunt=1e12\n";
    transient.stop_s = aggressors ? pulse_stop : lone_victim_stop;
    transient.eye_table = table;
    transient.pad = aggressors;
    write_text(folder / (name + ".sp"), front_end_transient(title, block.root, receiver, transient));
    run(block, folder / (name + ".sp"), name, {table.string()}, 0, seconds);

    Waveform wave = read_wrdata(table.string());
    const auto& time = wave.column("time");
    const auto& eye = wave.column("eye");
    if (!aggressors) return {clocked_pulse(time, eye, lone_victim_launch, pulse_span), {}, {}, {}, {}, {}};
    const auto& pad = wave.column("pad");
    return {clocked_pulse(time, eye, victim_launch, victim_span), clocked_pulse(time, eye, far_launch, pulse_span),
            clocked_pulse(time, eye, near_launch, pulse_span),  clocked_pulse(time, pad, victim_launch, victim_span),
            clocked_pulse(time, pad, far_launch, pulse_span),   clocked_pulse(time, pad, near_launch, pulse_span)};
}

// Differential step at the pads, through 100 nF so that they keep the
// afe's own bias
constexpr double ctle_step_volts = 0.2;
constexpr double ctle_step_edge = 10e-12;

std::string pad_step_sources(double launch) {
    std::ostringstream out;
    out.precision(12);
    for (const char* side : {"p", "n"}) {
        double volts = (side[0] == 'p' ? 0.5 : -0.5) * ctle_step_volts;
        out << "vpad_" << side << " pad_src_" << side << " 0 pwl(0 0 " << launch - ctle_step_edge / 2 << " 0 "
            << launch + ctle_step_edge / 2 << " " << volts << ")\n"
            << "cpad_" << side << " pad_src_" << side << " in" << side << " 100n\n";
    }
    return out.str();
}

}  // namespace

// Steps of all three lanes in one transient. A pulse is the step less
// itself one UI later, so the settled level of an earlier lane cancels.
// The first run holds the slicers in reset and only places the slice
// clocks of the second, which runs them as rx_top does. Their input pairs
// load the eye nodes while they evaluate and draw charge at every clock
// edge, which at slow took 10 mV off the main cursor and added 11 mV to
// the first post-cursor of the transistor lane.
PulseBench measure_pulses(const BlockRun& block, double* seconds) {
    StepPulses still = run_steps(block, "pulses_still", "jaspra eye-node step of the victim with the slicers in reset",
                                 front_end(false), false, seconds);
    PulseBench bench;
    double peak_volts = *std::max_element(still.victim.volts.begin(), still.victim.volts.end());
    bench.clock_edge = balance_time(still.victim) + slice_clock_lead;
    bench.threshold = 2 * peak_volts / 3;

    StepPulses clocked =
        run_steps(block, "pulses", "jaspra eye-node steps of the victim and both aggressors",
                  clocked_front_end(victim_launch + bench.clock_edge, bench.threshold), true, seconds);
    bench.victim = clocked.victim;
    bench.far = clocked.far;
    bench.near = clocked.near;
    bench.victim_pad = clocked.victim_pad;
    bench.far_pad = clocked.far_pad;
    bench.near_pad = clocked.near_pad;
    if (block.views) bench.ctle = measure_ctle_pulse(block, bench.clock_edge, bench.threshold, seconds);
    return bench;
}

Pulse measure_ctle_pulse(const BlockRun& block, double clock_edge, double threshold, double* seconds) {
    std::string name = "ctle_pulse";
    fs::path folder = block.folder / name;
    fs::create_directories(folder);
    write_text(folder / "tx.spice", pad_step_sources(victim_launch));
    fs::path table = folder / "eye.txt";

    EyeTransient transient;
    transient.solver = "* KLU with shunts and a 10 ps ceiling, as in the pulse run\n.options klu rshunt=1e12\n";
    transient.stop_s = pulse_stop;
    transient.eye_table = table;
    transient.pad = true;
    write_text(folder / (name + ".sp"),
               front_end_transient("jaspra eye-node step of a step driven onto the pads", block.root,
                                   clocked_front_end(victim_launch + clock_edge, threshold), transient, false));
    run(block, folder / (name + ".sp"), name, {table.string()}, 0, seconds);

    Waveform wave = read_wrdata(table.string());
    const auto& time = wave.column("time");

    // the pads must carry the step as driven, or the coupling has gone wrong
    Pulse pad = clocked_pulse(time, wave.column("pad"), victim_launch, victim_span);
    double pad_peak = *std::max_element(pad.volts.begin(), pad.volts.end());
    if (!(std::fabs(pad_peak / ctle_step_volts - 1) < 0.02))
        throw std::runtime_error("ctle pulse: the pads carry " + std::to_string(pad_peak) + " V of a " +
                                 std::to_string(ctle_step_volts) + " V step");

    Pulse pulse = clocked_pulse(time, wave.column("eye"), victim_launch, victim_span);
    for (double& v : pulse.volts) v /= ctle_step_volts;
    return without_kick_ripple(pulse);
}

Pulse without_kick_ripple(const Pulse& pulse, double late_span) {
    int per_ui = static_cast<int>(std::lround(ui / pulse.step));
    if (per_ui < 8 || std::fabs(per_ui * pulse.step - ui) > 1e-6 * ui)
        throw std::runtime_error("kick ripple: the pulse's step does not divide the UI");
    long n = static_cast<long>(pulse.volts.size());
    long late = static_cast<long>(std::floor(late_span / ui + 1e-9)) * per_ui;
    if (late < per_ui || n < late + 2 * per_ui) throw std::runtime_error("kick ripple: the pulse is too short");

    std::vector<double> step(n);
    for (long i = 0; i < n; ++i) step[i] = pulse.volts[i] + (i >= per_ui ? step[i - per_ui] : 0.0);

    // ripple of the late step about each UI's own mean
    long start = n - late;
    std::vector<double> ripple(per_ui, 0.0);
    long cycles = late / per_ui;
    for (long c = 0; c < cycles; ++c) {
        double mean = 0;
        for (int k = 0; k < per_ui; ++k) mean += step[start + c * per_ui + k];
        mean /= per_ui;
        for (int k = 0; k < per_ui; ++k) ripple[k] += (step[start + c * per_ui + k] - mean) / cycles;
    }

    Pulse clean = pulse;
    std::vector<double> smooth(n);
    for (long i = 0; i < n; ++i) {
        double weight = std::clamp((i - per_ui / 4.0) / (0.75 * per_ui), 0.0, 1.0);
        long phase = ((i - start) % per_ui + per_ui) % per_ui;
        smooth[i] = step[i] - weight * ripple[phase];
        clean.volts[i] = smooth[i] - (i >= per_ui ? smooth[i - per_ui] : 0.0);
    }
    return clean;
}

namespace {

// CTLE output noise over the whole front end, with KLU off because it breaks .noise
void measure_noise(const BlockRun& block, Parameters& parameters, double* seconds) {
    fs::path folder = block.folder / "noise";
    fs::create_directories(folder);
    write_text(folder / "tx.spice", quiet_transmitters());

    std::ostringstream deck;
    deck << front_end_deck("jaspra eye-node noise", block.root, front_end(false)) << "\n"
         << ".control\nset num_threads=1\n"
         << "noise v(ep,en) vtx_v_p dec 20 1meg 10g\n"
         << "setplot noise2\n"
         << "let ctle_noise_uv = 1e6*onoise_total\n"
         << "echo \"ctle_noise_uv = $&ctle_noise_uv\"\n"
         << ".endc\n.end\n";
    write_text(folder / "noise.sp", deck.str());
    auto figures = run(block, folder / "noise.sp", "noise", {}, 0, seconds);
    parameters.ctle_noise_rms = figure(figures, "ctle_noise_uv") * 1e-6;
    if (!(parameters.ctle_noise_rms > 0 && parameters.ctle_noise_rms < 20e-3))
        throw std::runtime_error("noise: CTLE output noise is not between 0 and 20 mV rms");
}

}  // namespace

Pulse clocked_pulse(const std::vector<double>& time, const std::vector<double>& volts, double launch, double span) {
    if (time.size() != volts.size() || time.size() < 2) throw std::runtime_error("pulse: step waveform is empty");
    for (std::size_t i = 1; i < time.size(); ++i)
        if (!(time[i] >= time[i - 1])) throw std::runtime_error("pulse: step waveform time runs backwards");
    for (double v : volts)
        if (!std::isfinite(v)) throw std::runtime_error("pulse: step waveform holds a value that is not finite");
    if (!(span > ui)) throw std::runtime_error("pulse: span must exceed one UI");
    if (!(launch - ui >= time.front()) || !(launch + span <= time.back()))
        throw std::runtime_error("pulse: step waveform does not cover one UI before launch to launch + span");

    // linear between points, the later sample at a repeated time
    auto at = [&](double t) {
        std::size_t i = std::upper_bound(time.begin(), time.end(), t) - time.begin();
        if (i == time.size()) return volts.back();
        return volts[i - 1] + (volts[i] - volts[i - 1]) * (t - time[i - 1]) / (time[i] - time[i - 1]);
    };

    Pulse pulse;
    pulse.step = ui / 64;
    int points = static_cast<int>(std::floor(span / pulse.step + 1e-9)) + 1;
    for (int i = 0; i < points; ++i) {
        double t = launch + i * pulse.step;
        pulse.volts.push_back(at(t) - at(t - ui));
    }
    return pulse;
}

double balance_time(const Pulse& pulse) {
    if (pulse.volts.size() < 2) throw std::runtime_error("pulses: no pulse to balance");
    double peak = pulse_peak_time(pulse.volts, pulse.start, pulse.step);
    auto imbalance = [&](double t) { return pulse.at(t - ui / 2) - pulse.at(t + ui / 2); };

    // nearest rising zero of the imbalance within half a UI of the peak
    double best = std::nan("");
    double fine = pulse.step / 8;
    for (double t = peak - ui / 2; t < peak + ui / 2; t += fine) {
        double a = imbalance(t), b = imbalance(t + fine);
        if (!(a < 0 && b >= 0)) continue;
        double crossing = t + fine * a / (a - b);
        if (std::isnan(best) || std::fabs(crossing - peak) < std::fabs(best - peak)) best = crossing;
    }
    if (std::isnan(best)) throw std::runtime_error("pulses: the victim pulse has no balance point near its peak");
    return best;
}

std::array<double, 4> slice_clock_delays(double data_edge) {
    if (!std::isfinite(data_edge) || data_edge < 0) throw std::runtime_error("pulses: bad slice clock edge");
    std::array<double, 4> delays{};
    for (int slice = 0; slice < 4; ++slice) {
        double delay = std::fmod(data_edge + slice * clock_period / 4 - slice_clock_ramp / 2, clock_period);
        delays[slice] = delay < 0 ? delay + clock_period : delay;
    }
    return delays;
}

namespace {

// Slice clocks with ck0b crossing half-rail at data_edge, and the eight
// slicers as rx_top wires them, the outer ones on upper_p and upper_n and
// the middle and edge ones on middle_p and middle_n
std::string clocked_slicers(double data_edge, double high, const std::string& upper_p, const std::string& upper_n,
                            const std::string& middle_p, const std::string& middle_n) {
    if (!(high > 2 * slice_clock_ramp && high < clock_period - 2 * slice_clock_ramp))
        throw std::runtime_error("slice clocks: high time does not leave room for both ramps");
    std::ostringstream text;
    const char* clocks[4] = {"slice_ck0b", "slice_ck90b", "slice_ck180b", "slice_ck270b"};
    auto delays = slice_clock_delays(data_edge);
    for (int slice = 0; slice < 4; ++slice)
        text << "v" << clocks[slice] << " " << clocks[slice] << " 0 pulse(0 {vdd} " << delays[slice] << " "
             << slice_clock_ramp << " " << slice_clock_ramp << " " << high - slice_clock_ramp << " "
             << clock_period << ")\n";

    struct Wiring {
        const char* name;
        const std::string& refp;
        const std::string& refn;
        int clock;
    };
    const Wiring wiring[slicer_count] = {{"u0", upper_p, upper_n, 0},     {"m0", middle_p, middle_n, 0},
                                         {"l0", upper_n, upper_p, 0},     {"u180", upper_p, upper_n, 2},
                                         {"m180", middle_p, middle_n, 2}, {"l180", upper_n, upper_p, 2},
                                         {"e90", middle_p, middle_n, 1},  {"e270", middle_p, middle_n, 3}};
    for (const auto& slicer : wiring) {
        text << "xs_" << slicer.name << " ep en " << slicer.refp << " " << slicer.refn << " " << clocks[slicer.clock]
             << " q_" << slicer.name << " qb_" << slicer.name;
        for (int bit = 0; bit < 6; ++bit) text << " 0";
        text << " vpwr 0 slicer\n";
    }
    return text.str();
}

}  // namespace

std::string clocked_front_end(double data_edge, double threshold, double idle_offset) {
    if (!(threshold > 0 && threshold < 0.6)) throw std::runtime_error("pulses: threshold is not between 0 and 0.6 V");
    if (!(idle_offset > 0 && idle_offset < threshold)) throw std::runtime_error("pulses: bad idle offset");

    // Outer slicers switch at +-threshold as trained. The middle and edge
    // slicers get a small offset, because at exactly zero input the symmetric
    // latches resolve either way and their kicks put 4 mV of noise on the
    // aggressor pulses.
    std::ostringstream text;
    text << front_end_without_slicers(false)
         << "vthr_upper thr_p cmref dc " << threshold / 2 << "\n"
         << "vthr_lower cmref thr_n dc " << threshold / 2 << "\n"
         << "vidle_upper idle_p cmref dc " << idle_offset / 2 << "\n"
         << "vidle_lower cmref idle_n dc " << idle_offset / 2 << "\n"
         << clocked_slicers(data_edge, slice_clock_high, "thr_p", "thr_n", "idle_p", "idle_n");
    return text.str();
}

std::string dac_front_end(double data_edge, double high, int dac_code, double release) {
    if (dac_code < 0 || dac_code > 31) throw std::runtime_error("threshold in place: DAC code is not 0 to 31");
    std::ostringstream text;
    text << front_end_without_slicers(false) << "xdac";
    for (int bit = 0; bit < 5; ++bit) text << " " << ((dac_code >> bit) & 1 ? "vpwr" : "0");
    text << " nbias cmref vtp vtn vmid vpwr 0 dac\n"
         << "cwire_vtp vtp 0 30f\ncwire_vtn vtn 0 30f\ncwire_vmid vmid 0 30f\n"
         << settled_thresholds(release, board_rails, "")
         << clocked_slicers(data_edge, high, "vtp", "vtn", "vmid", "vmid");
    return text.str();
}

InPlaceThreshold flip_threshold(const Waveform& wave, const std::string& clock, const std::string& decision,
                                double supply, double after) {
    if (!(supply > 0)) throw std::runtime_error("threshold in place: bad supply");
    const auto& time = wave.column("time");
    double half = supply / 2;
    std::vector<double> edges = rising_edges(wave, clock, half, after, time.back() - decision_delay);

    // decisions on a rising eye: lows, then highs to the end
    std::vector<bool> high;
    for (double edge : edges) high.push_back(value_at(wave, decision, edge + decision_delay) > half);
    std::size_t first_high = high.size();
    while (first_high > 0 && high[first_high - 1]) --first_high;
    if (first_high < 3 || high.size() - first_high < 3)
        throw std::runtime_error("threshold in place: " + decision + " does not switch once, from three lows to three highs");
    for (std::size_t k = 0; k < 3; ++k)
        if (high[k]) throw std::runtime_error("threshold in place: " + decision + " starts high");

    double low_edge = edges[first_high - 1], high_edge = edges[first_high];
    double eye_low = value_at(wave, "eye", low_edge), eye_high = value_at(wave, "eye", high_edge);
    if (!(eye_high > eye_low)) throw std::runtime_error("threshold in place: the eye does not rise at the switch");
    InPlaceThreshold result;
    result.eye = (eye_low + eye_high) / 2;
    result.dac = (value_at(wave, "dac", low_edge) + value_at(wave, "dac", high_edge)) / 2;
    if (!(result.dac > 0)) throw std::runtime_error("threshold in place: the DAC difference is not positive");
    return result;
}

void read_slicer(const std::map<std::string, double>& figures, Parameters& parameters) {
    double offset = figure(figures, "slicer_offset_mv") * 1e-3;
    double up = figure(figures, "slicer_trim_pos_mv") * 1e-3;
    double down = figure(figures, "slicer_trim_neg_mv") * 1e-3;
    double at_150 = figure(figures, "slicer_threshold_150_mv") * 1e-3;
    parameters.trim_up = (up - offset) / 31;
    parameters.trim_down = (offset - down) / 31;
    parameters.threshold_gain = (at_150 - offset) / 0.150;
    parameters.threshold_gain_bench = parameters.threshold_gain;
    if (!(parameters.trim_up > 0.2e-3 && parameters.trim_up < 10e-3) ||
        !(parameters.trim_down > 0.2e-3 && parameters.trim_down < 10e-3))
        throw std::runtime_error("slicer: trim step is not between 0.2 and 10 mV for both signs");
    if (!(parameters.threshold_gain > 0.5 && parameters.threshold_gain < 2))
        throw std::runtime_error("slicer: threshold gain is not between 0.5 and 2");
    parameters.offset.fill(offset);
}

void read_dac(const std::map<std::string, double>& figures, Parameters& parameters) {
    for (int code = 0; code < dac_codes; ++code) {
        parameters.dac_volts[code] = figure(figures, "dac_v_code_" + two_digits(code)) * 1e-3;
        if (code > 0 && !(parameters.dac_volts[code] > parameters.dac_volts[code - 1]))
            throw std::runtime_error("dac: threshold does not rise at code " + std::to_string(code));
    }
}

double read_clock_high(const std::map<std::string, double>& figures) {
    double percent = figure(figures, "pi_high_mean_pct");
    if (!(percent > 30 && percent < 70))
        throw std::runtime_error("pi: mean high time is not between 30 and 70 % of the clock period");
    return percent / 100 * clock_period;
}

void read_pi(const std::map<std::string, double>& figures, Parameters& parameters) {
    for (int code = 0; code < pi_codes; ++code) {
        parameters.pi_delay[code] = figure(figures, "pi_delay_ps_" + two_digits(code)) * 1e-12;
        if (code > 0 && !(parameters.pi_delay[code] > parameters.pi_delay[code - 1]))
            throw std::runtime_error("pi: delay does not rise at code " + std::to_string(code));
    }
    double span = parameters.pi_delay[63] - parameters.pi_delay[0];
    if (!(span > 0.9 * clock_period && span < clock_period))
        throw std::runtime_error("pi: the 64 codes do not span one clock period");
}

// Data clocks drive three slicers and edge clocks one, so their buffers come
// out earlier than under the interpolator bench's 125 fF by different amounts.
// One shift a slice serves every code only if codes 0 and 8 agree on it.
void read_clock_load(const std::map<std::string, double>& figures, Parameters& parameters) {
    double data = figure(figures, "clock_load_data_ps") * 1e-12;
    double edge = figure(figures, "clock_load_edge_ps") * 1e-12;
    for (double shift : {data, edge})
        if (!(std::abs(shift) < 50e-12)) throw std::runtime_error("clock_load: buffer shift beyond 50 ps");
    if (!(figure(figures, "clock_load_code_spread_ps") <= 1))
        throw std::runtime_error("clock_load: the shift moves by more than 1 ps between codes 0 and 8");
    parameters.clock_load = {data, edge, data, edge};
}

// The outer slicers' threshold as the lane sees it. Between the decisions,
// the clock edges kick the eye nodes' common mode up by some 30 mV while the
// DAC outputs, on 0.8 pF, hardly move, and the threshold pair then takes less
// of the tail than the slicer bench's equal common modes give it. At
// slow_cold that moved the switching point from 1.12 to about 0.97 times
// vtp - vtn in the lane. How far depends on where the other phase's reset
// falls against the edge, so the slice clocks here are high for the mean
// high time of the interpolator bench at the corner (45 % at slow_cold),
// where the pulse decks use 524 ps.
double measure_threshold_gain(const BlockRun& block, double clock_high, double dac_volts, const Pulse& victim,
                              double* seconds) {
    if (!(dac_volts > 0)) throw std::runtime_error("threshold in place: the DAC step is not positive");

    // eye volts a +3 level, the mean of the pulse's sums one UI apart, and
    // the eye's delay behind the transmitter, the pulse's centroid less half a UI
    double area = 0, moment = 0;
    for (std::size_t i = 0; i < victim.volts.size(); ++i) {
        area += victim.volts[i];
        moment += victim.volts[i] * (victim.start + i * victim.step);
    }
    double level_gain = area * victim.step / ui;
    double lag = moment / area - ui / 2;
    if (!(level_gain > 0.05 && level_gain < 1))
        throw std::runtime_error("threshold in place: the victim's settled step is not between 50 mV and 1 V");
    if (!(lag > 0 && lag < 5e-9))
        throw std::runtime_error("threshold in place: the victim pulse's delay is not between 0 and 5 ns");

    // when the ramp from zero at the release reaches gain times the DAC step
    auto ramp_time = [&](double gain) {
        return in_place_release + lag + gain * dac_volts / (level_gain * in_place_slope);
    };

    // the ramp earlier by whole clock periods, the window opening after the settling
    double shift = std::floor((ramp_time(in_place_gain_low) - in_place_settle) / clock_period) * clock_period;
    double stop = ramp_time(in_place_gain_high) - shift + in_place_tail;

    // A DAC step too low to leave the settling before the window, as with a
    // broken ladder, starts the ramp from zero after the release instead.
    double knee = std::max(in_place_release, in_place_release - shift);
    double held = std::max(shift, 0.0) * in_place_slope;
    if (!(held + in_place_slope * (stop - knee) < 1))
        throw std::runtime_error("threshold in place: the window runs past the +3 level");

    fs::path folder = block.folder / "threshold";
    fs::create_directories(folder);
    write_text(folder / "tx.spice", ramp_transmitters(held, knee, stop));
    fs::path table = folder / "threshold.txt";

    std::ostringstream deck;
    deck << front_end_deck("jaspra outer threshold in place, the eye ramping through it", block.root,
                           dac_front_end(0.25e-9, clock_high, in_place_code, in_place_release))
         << "\n.options klu rshunt=1e12\n.tran 5p " << stop << " 0 10p\n"
         << ".control\nset num_threads=1\nrun\n"
         << "let eye = v(ep) - v(en)\nlet dac = v(vtp) - v(vtn)\n"
         << "let ck0b = v(slice_ck0b)\nlet ck180b = v(slice_ck180b)\nlet q_u0 = v(q_u0)\nlet q_u180 = v(q_u180)\n"
         << "set wr_singlescale\nset wr_vecnames\n"
         << "wrdata " << table.string() << " eye dac ck0b ck180b q_u0 q_u180\n"
         << ".endc\n.end\n";
    write_text(folder / "threshold.sp", deck.str());
    run(block, folder / "threshold.sp", "threshold", {table.string()}, 0, seconds);

    // Below the window the eye may still be settling from the step, so a
    // flip there fails rather than give a number.
    Waveform wave = read_wrdata(table.string());
    double supply = *std::max_element(wave.column("ck0b").begin(), wave.column("ck0b").end());
    double gain = 0;
    for (auto [clock, decision] : {std::pair{"ck0b", "q_u0"}, std::pair{"ck180b", "q_u180"}}) {
        InPlaceThreshold found = flip_threshold(wave, clock, decision, supply, in_place_release);
        if (!(found.eye >= in_place_gain_low * dac_volts && found.eye <= in_place_gain_high * dac_volts))
            throw std::runtime_error("threshold in place: " + std::string(decision) + " switches at " +
                                     std::to_string(found.eye / dac_volts) + " times the DAC step, outside the window");
        gain += found.eye / found.dac / 2;
    }
    if (!(gain > 0.5 && gain < 2)) throw std::runtime_error("threshold in place: gain is not between 0.5 and 2");
    return gain;
}

Parameters measure_parameters(const BlockRun& block, const Assumptions& assumptions, BlockTimes* times) {
    BlockTimes local;
    BlockTimes& t = times ? *times : local;
    Parameters parameters;
    parameters.corner = block.corner;

    // Each deck runs in its own folder with one ngspice, on two threads: more
    // only crowd the machine while the sign-off runs every corner at once. The
    // threshold transient needs the interpolator's clocks, the DAC step and
    // the victim pulse, so it follows the pulses on one thread and waits there
    // for the interpolator and DAC decks, which lead the other. Each task
    // fills its own fields.
    double clock_high = 0;
    double in_place_gain = 0;
    std::promise<void> dac_read;
    std::future<void> dac_ready = dac_read.get_future();
    std::vector<std::future<void>> tasks;
    tasks.push_back(std::async(std::launch::async, [&] {
        PulseBench pulses = measure_pulses(block, &t.pulses);
        parameters.victim = pulses.victim;
        parameters.far = pulses.far;
        parameters.near = pulses.near;
        parameters.victim_pad = pulses.victim_pad;
        parameters.far_pad = pulses.far_pad;
        parameters.near_pad = pulses.near_pad;
        parameters.ctle = pulses.ctle;
        dac_ready.get();
        in_place_gain = measure_threshold_gain(block, clock_high, parameters.dac_volts[in_place_code],
                                               parameters.victim, &t.threshold);
    }));
    tasks.push_back(std::async(std::launch::async, [&] {
        // A failure here must still end the threshold's wait, or the other thread hangs.
        try {
            auto pi_figures = run(block, block.root / "benches/pi.sp", "pi", {}, 0, &t.pi);
            read_pi(pi_figures, parameters);
            clock_high = read_clock_high(pi_figures);
            read_dac(run(block, block.root / "benches/dac.sp", "dac", {}, 0, &t.dac), parameters);
            dac_read.set_value();
        } catch (...) {
            dac_read.set_exception(std::current_exception());
            throw;
        }
        read_clock_load(run(block, block.root / "benches/clock_load.sp", "clock_load", {}, 0, &t.clock_load),
                        parameters);
        read_slicer(run(block, block.root / "benches/slicer.sp", "slicer", {}, 0, &t.slicer), parameters);
        measure_noise(block, parameters, &t.noise);
    }));

    wait_for_all(tasks);
    // read_slicer left the bench's gain there; the lane's is the one in place
    parameters.threshold_gain = in_place_gain;

    for (int n = 0; n < slicer_count; ++n) parameters.offset[n] += assumptions.mismatch[n];
    parameters.slicer_noise_rms = assumptions.slicer_noise_rms;
    parameters.jitter_rms = assumptions.jitter_rms;
    parameters.ctle_offset = assumptions.ctle_offset;
    return parameters;
}

}  // namespace jaspra::model
