#include "decks.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "cpu_time.hpp"
#include "pam4.hpp"
#include "prbs.hpp"
#include "pwl.hpp"
#include "spice.hpp"

namespace fs = std::filesystem;

namespace jaspra {

const Rails board_rails{"vpwr", "0"};
const Rails chip_rails{"vpwr_rx", "vgnd_rx"};

namespace {

const char* const phases[] = {"0", "90", "180", "270"};

std::string quoted(const std::string& text) {
    std::string result = "'";
    for (char c : text) result += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return result + "'";
}

std::string level_net(int bit, const Rails& rails) { return bit ? rails.supply : rails.ground; }

// ngspice continuation lines, so that no line grows past about 100 columns
std::string wrapped(const std::string& line) {
    std::string text;
    std::size_t column = 0;
    for (char c : line) {
        if (c == ' ' && column > 90) {
            text += "\n+";
            column = 1;
        }
        text += c;
        ++column;
    }
    return text;
}

std::vector<int> pattern(int order, uint32_t seed, std::size_t count, std::size_t offset = 0) {
    std::size_t skip = offset % ((std::size_t{1} << order) - 1);
    std::vector<int> levels = gray_pam4(prbs(order, seed, 2 * (skip + count)));
    levels.erase(levels.begin(), levels.begin() + skip);
    return levels;
}

}  // namespace

std::vector<int> victim_levels(std::size_t count) { return pattern(7, 0x7f, count); }
std::vector<int> far_aggressor_levels(std::size_t count, std::size_t offset) {
    return pattern(9, 0x1ff, count, offset);
}
std::vector<int> near_aggressor_levels(std::size_t count, std::size_t offset) {
    return pattern(11, 0x7ff, count, offset);
}

LaneSymbols lane_symbols(std::size_t count, std::size_t far_offset, std::size_t near_offset) {
    if (count == 0) throw std::runtime_error("lane symbols: no symbols to compare");
    LaneSymbols symbols;
    std::vector<int> period = victim_levels(victim_period);
    symbols.victim.assign(period.end() - victim_run_in, period.end());
    std::vector<int> compared = victim_levels(count);
    symbols.victim.insert(symbols.victim.end(), compared.begin(), compared.end());

    // offsets wrap, so the run-in of offset k starts at k - run_in modulo the period
    symbols.far = far_aggressor_levels(aggressor_run_in + count,
                                       far_offset % far_aggressor_period + far_aggressor_period - aggressor_run_in);
    symbols.near = near_aggressor_levels(aggressor_run_in + count,
                                         near_offset % near_aggressor_period + near_aggressor_period - aggressor_run_in);
    return symbols;
}

std::string transmitters(const std::vector<int>& victim, Aggressors aggressors, double aggressor_delay_s,
                         double lead_in_s, std::size_t far_offset, std::size_t near_offset, Start start) {
    if (victim.empty()) throw std::runtime_error("transmitters: no victim symbols");
    if (!(aggressor_delay_s >= 0) || !std::isfinite(aggressor_delay_s))
        throw std::runtime_error("transmitters: aggressor delay must be zero or positive");

    bool run_in = start == Start::run_in;
    LaneSymbols symbols;
    if (run_in) {
        if (victim != victim_levels(victim.size()))
            throw std::runtime_error("transmitters: a run-in needs the victim's own pattern from its symbol 0");
        if (!(lead_in_s - victim_run_in * lane_ui >= lane_settling))
            throw std::runtime_error("transmitters: the run-in leaves no quiet settling before it");
        symbols = lane_symbols(victim.size(), far_offset, near_offset);
    }

    std::ostringstream out;
    Transmitter tx;
    tx.lead_in_s = run_in ? lead_in_s - victim_run_in * lane_ui : lead_in_s;
    if (run_in) out << "* run-in: " << victim_run_in << " victim and " << aggressor_run_in << " aggressor symbols\n";
    write_transmitter(out, "tx_v", "tx_vp", "tx_vn", tx, run_in ? symbols.victim : victim);

    if (aggressors == Aggressors::quiet) {
        // A lead-in of one second holds the common mode through any run.
        Transmitter quiet = tx;
        quiet.lead_in_s = 1;
        write_transmitter(out, "tx_a", "tx_ap", "tx_an", quiet, {1});
        write_transmitter(out, "tx_b", "tx_bp", "tx_bn", quiet, {1});
        return out.str();
    }

    Transmitter delayed = tx;
    delayed.lead_in_s = lead_in_s + aggressor_delay_s - (run_in ? aggressor_run_in * lane_ui : 0);
    out << "* aggressors " << aggressor_delay_s * 1e12 << " ps behind the victim, from symbols " << far_offset
        << " and " << near_offset << " of their patterns\n";
    write_transmitter(out, "tx_a", "tx_ap", "tx_an", delayed,
                      run_in ? symbols.far : far_aggressor_levels(victim.size(), far_offset));
    write_transmitter(out, "tx_b", "tx_bp", "tx_bn", delayed,
                      run_in ? symbols.near : near_aggressor_levels(victim.size(), near_offset));
    return out.str();
}

std::string lane_surroundings(const Surroundings& surroundings) {
    std::ostringstream deck;
    if (surroundings.channel) deck << ".include $ROOT/channel/channel.sp\n";
    deck << ".include " << surroundings.transmitters_file << "\n\n";

    deck << "* supply and bench reference\n"
         << "vsup vpwr 0 {vdd}\n"
         << "vref refsup 0 {vdd}\n"
         << "iiref refsup iref 20u\n";
    if (surroundings.package) {
        if (fs::exists(surroundings.root / "benches/package.sp")) {
            deck << ".include $ROOT/benches/package.sp\n"
                 << "xpkg vpwr 0 vpwr_pad vgnd_rx package\n";
        } else {
            deck << "\n* package: two bond wires a supply, 1 nH and 0.1 ohm each, 1 pF a pad\n";
            for (const char* wire : {"1", "2"}) {
                deck << "rbond_vdd" << wire << " vpwr bond_vdd" << wire << " 0.1\n"
                     << "lbond_vdd" << wire << " bond_vdd" << wire << " vpwr_pad 1n\n"
                     << "rbond_vss" << wire << " 0 bond_vss" << wire << " 0.1\n"
                     << "lbond_vss" << wire << " bond_vss" << wire << " vgnd_rx 1n\n";
            }
            deck << "cpad_vdd vpwr_pad 0 1p\n"
                 << "cpad_vss vgnd_rx 0 1p\n";
        }
        deck << "vsense_rx vpwr_pad vpwr_rx 0\n";
    } else {
        deck << "vsense_rx vpwr vpwr_rx 0\n"
             << "vsense_gnd vgnd_rx 0 0\n";
    }

    deck << "\n* bench phases, 1 GHz, 50 ps edges, 50 ohm\n";
    if (surroundings.clocks_run) {
        deck << "vck0 s0 0 pulse(0 {vdd} 100p 50p 50p 450p 1n)\n"
             << "vck90 s90 0 pulse(0 {vdd} 350p 50p 50p 450p 1n)\n"
             << "vck180 s180 0 pulse({vdd} 0 100p 50p 50p 450p 1n)\n"
             << "vck270 s270 0 pulse({vdd} 0 350p 50p 50p 450p 1n)\n";
    } else {
        for (const char* phase : phases) deck << "vck" << phase << " s" << phase << " 0 0\n";
    }
    for (const char* phase : phases) deck << "rck" << phase << " s" << phase << " ck" << phase << " 50\n";

    if (!surroundings.channel) return deck.str();
    deck << "\n* channel: victim and neighbour a from the far end, neighbour b from the near end\n"
         << "xch tx_vp tx_vn inp inn tx_ap tx_an a_rxp a_rxn b_rxp b_rxn tx_bp tx_bn channel\n\n"
         << "* aggressor receivers, 50 ohm a side with a 200 fF pad\n"
         << "vagg aggcm 0 1.2\n";
    for (const char* lane : {"a", "b"})
        for (const char* side : {"p", "n"})
            deck << "r" << lane << side << " " << lane << "_rx" << side << " aggcm 50\n"
                 << "c" << lane << side << " " << lane << "_rx" << side << " 0 200f\n";
    return deck.str();
}

std::string front_end_without_slicers(bool cal_en, const Rails& rails) {
    const std::string& supply = rails.supply;
    const std::string& ground = rails.ground;
    std::ostringstream deck;
    deck << "xesdp inp " << supply << " " << ground << " esd\n"
         << "xesdn inn " << supply << " " << ground << " esd\n"
         << "xafe inp inn ep en iref " << ground << " " << level_net(cal_en, rails) << " cmref nbias " << supply
         << " " << ground << " afe\n"
         << "cwire_ep ep " << ground << " 40f\n"
         << "cwire_en en " << ground << " 40f\n";
    return deck.str();
}

std::string front_end(bool cal_en, const Rails& rails) {
    const std::string& supply = rails.supply;
    const std::string& ground = rails.ground;
    std::ostringstream deck;
    deck << front_end_without_slicers(cal_en, rails);
    for (int slicer = 0; slicer < 8; ++slicer) {
        deck << "xs" << slicer << " ep en cmref cmref " << ground << " q" << slicer << " qb" << slicer;
        for (int bit = 0; bit < 6; ++bit) deck << " " << ground;
        deck << " " << supply << " " << ground << " slicer\n";
    }
    return deck.str();
}

std::string front_end_deck(const std::string& title, const fs::path& root, const std::string& receiver,
                           bool channel) {
    Surroundings surroundings;
    surroundings.root = root;
    surroundings.channel = channel;
    surroundings.clocks_run = false;
    surroundings.package = false;
    std::ostringstream deck;
    deck << title << "\n" << lane_surroundings(surroundings) << "\n* receiver front end\n" << receiver;
    return deck.str();
}

std::string front_end_transient(const std::string& title, const fs::path& root, const std::string& receiver,
                                const EyeTransient& transient, bool channel) {
    if (!(transient.stop_s > 0) || !std::isfinite(transient.stop_s))
        throw std::runtime_error("front_end_transient: the stop time must be positive");
    if (transient.eye_table.empty()) throw std::runtime_error("front_end_transient: no eye table");

    std::ostringstream deck;
    deck << front_end_deck(title, root, receiver, channel) << "\n"
         << transient.solver << ".tran " << transient.step << " " << transient.stop_s << " 0 10p\n"
         << ".control\nset num_threads=1\nrun\n"
         << "let eye = v(ep) - v(en)\n";
    if (transient.pad) deck << "let pad = v(inp) - v(inn)\n";
    deck << "set wr_singlescale\nset wr_vecnames\n"
         << "wrdata " << transient.eye_table.string() << " eye" << (transient.pad ? " pad" : "") << "\n"
         << ".endc\n.end\n";
    return deck.str();
}

int trim_port_value(int signed_code) {
    if (signed_code < -31 || signed_code > 31)
        throw std::runtime_error("trim code " + std::to_string(signed_code) + " is outside -31 to +31");
    return signed_code > 0 ? 32 + signed_code : -signed_code;
}

std::string receiver_instance(const ReceiverSettings& settings, const Rails& rails) {
    std::size_t controls = settings.interpolator.size();
    if (controls != 72 && controls != 80)
        throw std::runtime_error("receiver_instance: " + std::to_string(controls) +
                                 " interpolator controls, rx_top takes 72 or 80");
    if (settings.dac_code < 0 || settings.dac_code > 31)
        throw std::runtime_error("receiver_instance: DAC code " + std::to_string(settings.dac_code) +
                                 " is outside 0 to 31");

    std::ostringstream line;
    line << "xrx inp inn ck0 ck90 ck180 ck270 iref";
    for (int level : settings.interpolator) {
        if (level != 0 && level != 1) throw std::runtime_error("receiver_instance: interpolator control is not 0 or 1");
        line << " " << level_net(level, rails);
    }
    for (int bit = 0; bit < 5; ++bit) line << " " << level_net((settings.dac_code >> bit) & 1, rails);
    for (int trim : settings.trims) {
        if (trim < 0 || trim > 63)
            throw std::runtime_error("receiver_instance: trim port value " + std::to_string(trim) +
                                     " is not six bits");
        for (int bit = 0; bit < 6; ++bit) line << " " << level_net((trim >> bit) & 1, rails);
    }
    line << " " << level_net(settings.cal_en, rails) << " " << level_net(settings.pd, rails);
    for (int bit = 0; bit < 24; ++bit) line << " dout" << bit;
    for (int bit = 0; bit < 8; ++bit) line << " eout" << bit;
    line << " clk250";
    if (settings.cm_ok_port) line << " cm_ok";
    line << " " << rails.supply << " " << rails.ground << " rx_top";
    return wrapped(line.str()) + "\n";
}

std::string settled_thresholds(double release_s, const Rails& rails, const std::string& prefix) {
    if (!(std::isfinite(release_s) && release_s > 1e-9 && release_s < 1e-6))
        throw std::runtime_error("settled_thresholds: release time is not between 1 ns and 1 us");

    std::ostringstream deck;
    deck << "\n* thresholds settled as in a running lane, released at the end of the lead-in\n"
         << ".model settle_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12\n"
         << "vsettle settle_control 0 pwl(0 1 " << release_s - 100e-12 << " 1 " << release_s << " 0)\n";
    for (const char* node : {"vtp", "vtn", "vmid"}) {
        deck << "ssettle_" << node << " " << prefix << node << " settle_" << node << " settle_control 0 settle_switch\n"
             << "csettle_" << node << " settle_" << node << " " << rails.ground << " 1u\n";
    }
    return deck.str();
}

std::string logic_loads(bool cm_ok_port, const Rails& rails) {
    std::ostringstream deck;
    deck << "\n* logic inputs\n";
    for (int bit = 0; bit < 24; ++bit) deck << "cdout" << bit << " dout" << bit << " " << rails.ground << " 5f\n";
    for (int bit = 0; bit < 8; ++bit) deck << "ceout" << bit << " eout" << bit << " " << rails.ground << " 5f\n";
    deck << "cclk250 clk250 " << rails.ground << " 20f\n";
    if (cm_ok_port) deck << "ccm_ok cm_ok " << rails.ground << " 5f\n";
    return deck.str();
}

std::string window_past_end(const std::string& log_text, double stop_s) {
    std::istringstream lines(log_text);
    for (std::string line; std::getline(lines, line);) {
        auto from = line.find("from=");
        auto to = line.find("to=", from == std::string::npos ? 0 : from);
        if (from == std::string::npos || to == std::string::npos) continue;
        char* end = nullptr;
        double start = std::strtod(line.c_str() + from + 5, &end);
        double finish = std::strtod(line.c_str() + to + 3, &end);
        if (!(start < finish)) return line;
        if (stop_s > 0 && finish >= stop_s * (1 - 1e-9)) return line;
    }
    return "";
}

std::map<std::string, double> run_deck(const fs::path& deck, const DeckRun& run, double* cpu_seconds) {
    if (!fs::is_regular_file(deck)) throw std::runtime_error("run_deck: no deck " + deck.string());
    fs::create_directories(run.folder);
    fs::path log = run.folder / (deck.stem().string() + ".log");
    fs::path out = run.folder / "run.out";
    std::string name = run.folder.filename().string();

    fs::remove(log);
    fs::remove(out);
    for (const auto& output : run.outputs) fs::remove(run.folder / output);

    std::string command = quoted((run.root / "benches/run.sh").string()) + " " + quoted(deck.string()) + " " +
                          quoted(run.corner) + " " + quoted(run.folder.string()) + " > " + quoted(out.string()) +
                          " 2>&1";
    double spent = 0;
    int status = run_command(command, &spent);
    if (cpu_seconds) *cpu_seconds += spent;
    if (status != 0) throw std::runtime_error(name + ": simulation failed, see " + out.string());

    std::string text = read_text(log.string());
    std::string error = first_error_line(text);
    if (!error.empty()) throw std::runtime_error(name + ": " + error);
    if (text.find("No such file") != std::string::npos)
        throw std::runtime_error(name + ": ngspice could not write an output, see " + log.string());
    std::string window = window_past_end(text, run.stop_s);
    if (!window.empty()) throw std::runtime_error(name + ": measurement window past the end of the run: " + window);
    for (const auto& output : run.outputs)
        if (!fs::is_regular_file(run.folder / output))
            throw std::runtime_error(name + ": the run did not write " + output);
    return parse_figures(text, log.string());
}

void write_text(const fs::path& path, const std::string& text) {
    std::ofstream file(path);
    file << text;
    file.close();
    if (!file) throw std::runtime_error("cannot write " + path.string());
}

}  // namespace jaspra
