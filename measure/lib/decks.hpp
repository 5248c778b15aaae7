// Deck writers and the deck runner shared by the lane bench and the model
#pragma once
#include <array>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace jaspra {

constexpr double lane_ui = 500e-12;

// The lane's lead-in is a quiet part, in which every transmitter holds its
// common mode, and a run-in. The clocks run through both, so the quiet part
// costs as much as data: 4 ns leaves 2 ns after the 2 ns settling for the
// baseline.
constexpr double lane_settling = 2e-9;
constexpr double lane_quiet = 4e-9;

// In the run-in each transmitter sends the symbols of its pattern that
// precede the compared window, as many as the model keeps of its pulse (17
// ns of the victim's, 7 ns of an aggressor's), so that the first compared
// symbols carry all of their ISI and crosstalk as in a running link.
constexpr std::size_t victim_run_in = 34;
constexpr std::size_t aggressor_run_in = 14;
constexpr double lane_lead_in = lane_quiet + victim_run_in * lane_ui;

// Node names of one supply domain. The supply net is never called vdd:
// ngspice 45 turns a node named like a parameter into "{vdd}" on an instance
// line of more than about 130 nodes, which left rx_top unpowered.
struct Rails {
    std::string supply;
    std::string ground;
};
extern const Rails board_rails;  // vpwr and 0, straight from the bench source
extern const Rails chip_rails;   // vpwr_rx and vgnd_rx, behind the package

// Transmitter patterns: Gray PAM4 of PRBS7 (seed 0x7f), PRBS9 (0x1ff) and
// PRBS11 (0x7ff), two bits a symbol. Each repeats after 2^n - 1 symbols. An
// aggressor offset k starts its pattern at symbol k, so that a run of the
// lane can carry any window of the aggressors against the victim's start.
constexpr std::size_t victim_period = 127;
constexpr std::size_t far_aggressor_period = 511;
constexpr std::size_t near_aggressor_period = 2047;
std::vector<int> victim_levels(std::size_t count);
std::vector<int> far_aggressor_levels(std::size_t count, std::size_t offset = 0);
std::vector<int> near_aggressor_levels(std::size_t count, std::size_t offset = 0);

// Symbols of the lane with its run-in: the victim from symbol
// -victim_run_in of its pattern (the end of its period), each aggressor from
// aggressor_run_in symbols before its offset, then count symbols of each
struct LaneSymbols {
    std::vector<int> victim, far, near;
};
LaneSymbols lane_symbols(std::size_t count, std::size_t far_offset, std::size_t near_offset);

// Include file with the three bench transmitters (tx_v, tx_a, tx_b). The
// victim's symbol 0 starts at lead_in_s. Running aggressors send as many
// symbols as the victim, from their pattern offsets, and both start
// aggressor_delay_s after it. Quiet aggressors hold the common mode for the
// whole run. With a silent start every transmitter holds its common mode
// until its first symbol; with a run-in each sends its run-in symbols of
// lane_symbols just before, which needs the victim's own pattern.
enum class Aggressors { quiet, running };
enum class Start { silent, run_in };
std::string transmitters(const std::vector<int>& victim, Aggressors aggressors, double aggressor_delay_s,
                         double lead_in_s = lane_quiet, std::size_t far_offset = 0, std::size_t near_offset = 0,
                         Start start = Start::silent);

// Channel, supplies, bench phases and both aggressor receivers. The
// transmitters come from transmitters_file in the run folder. With the
// package, chip_rails sit behind two 1 nH, 0.1 ohm bond wires a supply with
// 1 pF a pad (benches/package.sp when the tree has it), and a 0 V source
// vsense_rx carries exactly the supply current of rx_top. Without it, the
// chip rails are the board rails.
struct Surroundings {
    std::filesystem::path root;  // project root, to look for benches/package.sp
    bool clocks_run = true;
    bool package = true;
    std::string transmitters_file = "tx.spice";
    // Without the channel the transmitters file drives the pads inp and inn
    // itself, and the aggressor receivers are left out
    bool channel = true;
};
std::string lane_surroundings(const Surroundings& surroundings);

// Pads and afe with the eye nodes (ep, en) loaded by eight slicers held in
// reset, for short front-end decks without rx_top
std::string front_end(bool cal_en, const Rails& rails = board_rails);

// The same without the slicers, for a deck that clocks its own
std::string front_end_without_slicers(bool cal_en, const Rails& rails = board_rails);

// Deck of the front end on its own: title, the lane's surroundings with
// the clocks stopped and no package, then the receiver text (front_end or a
// deck's own clocked variant)
std::string front_end_deck(const std::string& title, const std::filesystem::path& root, const std::string& receiver,
                           bool channel = true);

// front_end_deck with a transient that writes v(ep) - v(en) as column eye
// of eye_table, and with pad set v(inp) - v(inn) as column pad. solver
// holds the lines ahead of .tran (a comment, options), and the step is
// ngspice text such as "5p"; the ceiling is 10 ps.
struct EyeTransient {
    std::string solver;
    std::string step = "5p";
    double stop_s = 0;
    std::filesystem::path eye_table;
    bool pad = false;
};
std::string front_end_transient(const std::string& title, const std::filesystem::path& root,
                                const std::string& receiver, const EyeTransient& transient, bool channel = true);

// Six-bit trim port value for a signed trim code: +k is sign bit 1 and
// magnitude k, -k is sign bit 0 and magnitude k. Throws beyond +-31.
int trim_port_value(int signed_code);

// rx_top instance xrx. interpolator holds interpolator_controls(code), in
// rx_top's port order (72 or 80 levels). trims are six-bit port values
// (bit 5 the sign), slicer N = 0..7 as u0 m0 l0 u180 m180 l180 e90 e270.
// Control levels are tied to the given rails. Outputs are dout0..23,
// eout0..7, clk250 and, with cm_ok_port, cm_ok after clk250.
struct ReceiverSettings {
    std::vector<int> interpolator;
    int dac_code = 0;
    std::array<int, 8> trims{};
    bool cal_en = false;
    bool pd = false;
    bool cm_ok_port = true;
};
std::string receiver_instance(const ReceiverSettings& settings, const Rails& rails = chip_rails);

// Input capacitance of the logic on every rx_top output
std::string logic_loads(bool cm_ok_port, const Rails& rails = chip_rails);

// Thresholds of a lane that has run for microseconds. When the clocks start,
// the slicers' threshold gates take their mean charge from vtp, vtn and vmid,
// and at slow_cold the DAC trees give it back with a time constant of some
// 40 ns. These lines hold the three DAC outputs (xrx's by default) on 1 uF,
// charged to the operating point, through switches that open at release_s.
std::string settled_thresholds(double release_s, const Rails& rails = chip_rails, const std::string& prefix = "xrx.");

// Runs deck through benches/run.sh at corner in folder and returns the
// figures of its log (<deck stem>.log). The log and every listed output are
// deleted first and every output must exist afterwards. Fails on a non-zero
// exit, an error line, "No such file" in the log, or a meas window that is
// empty or reaches stop_s (where ngspice clips it silently); stop_s = 0
// skips the last check. cpu_seconds, where given, grows by the run's CPU
// time, which stays its own when several threads run decks at once.
struct DeckRun {
    std::filesystem::path root;
    std::string corner;
    std::filesystem::path folder;
    std::vector<std::string> outputs;
    double stop_s = 0;
};
std::map<std::string, double> run_deck(const std::filesystem::path& deck, const DeckRun& run,
                                       double* cpu_seconds = nullptr);

// First meas line whose window is empty or reaches stop_s; empty if none
std::string window_past_end(const std::string& log_text, double stop_s);

void write_text(const std::filesystem::path& path, const std::string& text);

}  // namespace jaspra
