// Writes the IBIS receiver file of Jaspra from ngspice runs of the pads at typical, slow and fast
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <filesystem>
#include <future>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "decks.hpp"
#include "numbers.hpp"
#include "pad_model.hpp"
#include "spice.hpp"
#include "tasks.hpp"

namespace fs = std::filesystem;
using namespace jaspra;

namespace {

struct Options {
    fs::path root = ".";
    fs::path dir = "build/ibis/gen";
    fs::path out;
    fs::path afe;  // empty: the afe schematic
};

struct Corner {
    std::string name;
    ibis::Column column;
    double vdd = 0;
    double temperature = 0;
};

// Sweep of every pad, in millivolts. It reaches 90 mV past the tables on
// either side, so that the [POWER Clamp] rows of the 1.71 V and 1.89 V
// corners (pin voltage Vcc minus the row's voltage) land on swept points. Every
// row and every Vcc is a multiple of the step.
constexpr int sweep_start_mv = -1890;
constexpr int sweep_stop_mv = 3690;
constexpr int sweep_step_mv = 30;

// Rows of both tables, in the table's own voltage: 90 mV apart, 30 mV over
// the diodes' knee
std::vector<int> table_rows_mv() {
    std::vector<int> rows;
    for (int mv = -1800; mv <= -1080; mv += 90) rows.push_back(mv);
    for (int mv = -1050; mv <= -390; mv += 30) rows.push_back(mv);
    for (int mv = -360; mv <= 3600; mv += 90) rows.push_back(mv);
    return rows;
}

std::string format(const char* pattern, double value) {
    char text[64];
    std::snprintf(text, sizeof text, pattern, value == 0 ? 0.0 : value);
    return text;
}

// .temp and .param vdd of a corner file
Corner read_corner(const fs::path& root, const std::string& name, ibis::Column column) {
    fs::path path = root / "benches/corners" / (name + ".spice");
    std::istringstream lines(read_text(path.string()));
    Corner corner{name, column};
    bool have_temperature = false, have_vdd = false;
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string keyword, value;
        words >> keyword >> value;
        if (keyword == ".temp") {
            corner.temperature = finite_number(value, path.string() + " .temp");
            have_temperature = true;
        } else if (keyword == ".param" && value.rfind("vdd=", 0) == 0) {
            corner.vdd = finite_number(value.substr(4), path.string() + " vdd");
            have_vdd = true;
        }
    }
    if (!have_temperature || !have_vdd) throw std::runtime_error(path.string() + ": no .temp or no vdd");
    return corner;
}

// Deck pieces

std::string supplies() {
    return "vdda vdda 0 {vdd}\n"
           "vddc vddc 0 {vdd}\n"
           "iiref vddc iref 20u\n"
           "vpd pd 0 0\n"
           "vcal cal_en 0 0\n";
}

std::string afe(const std::string& inp, const std::string& inn) {
    return "xafe " + inp + " " + inn + " ep en iref pd cal_en cmref nbias vddc 0 afe\n";
}

// eight slicers in reset with their thresholds at cmref, the window comparator and the wire estimate
std::string eye_load() {
    std::ostringstream deck;
    deck << "\n* eye-node load as in bench rl\n";
    for (int slicer = 0; slicer < 8; ++slicer)
        deck << "xs" << slicer << " ep en cmref cmref 0 q" << slicer << " qb" << slicer
             << " 0 0 0 0 0 0 vddc 0 slicer\n";
    deck << "xcmw ep en pd nbias cm_ok vddc 0 cm_window\n"
         << "cwire_ep ep 0 40f\n"
         << "cwire_en en 0 40f\n";
    return deck.str();
}

std::string bias_deck() {
    std::ostringstream deck;
    deck << "Jaspra pads undriven, operating point\n\n"
         << supplies() << "xesdp inp vdda 0 esd\nxesdn inn vdda 0 esd\n" << afe("inp", "inn") << eye_load()
         << "\n.control\nset num_threads=1\nop\n"
         << "let vcm_bias = v(xafe.vcm)\nlet pad_p = v(inp)\nlet pad_n = v(inn)\n"
         << "print vcm_bias pad_p pad_n\n.endc\n.end\n";
    return deck.str();
}

// One pad swept with the other undriven. Separate 0 V sources carry the esd
// cell's supply-pin and ground-pin currents and the current into the afe.
// The eye-node load stays out of the sweep: the slicers and the window
// comparator take the eye nodes on gates, which carry no DC current, while at
// fast every swept point needs gmin stepping and they make that seven times
// slower. With them the tables came out the same to the last written digit.
std::string sweep_deck(const std::string& pad, double vcm_bias) {
    std::string other = pad == "inp" ? "inn" : "inp";
    std::ostringstream deck;
    deck << "Jaspra pad " << pad << " swept with vcm held\n\n"
         << supplies() << "vpad " << pad << " 0 0\n"
         << "xesd_swept " << pad << " esd_vdd esd_vss esd\n"
         << "vesd_vdd vdda esd_vdd 0\n"
         << "vesd_vss esd_vss 0 0\n"
         << "xesd_other " << other << " vdda 0 esd\n"
         << "vterm " << pad << " afe_pad 0\n"
         << (pad == "inp" ? afe("afe_pad", "inn") : afe("inp", "afe_pad"))
         << "\n* the afe's internal centre tap, held at its undriven operating point\n"
         << "vhold xafe.vcm 0 " << format("%.6f", vcm_bias) << "\n"
         << "\n.control\nset num_threads=1\n"
         << "dc vpad " << sweep_start_mv / 1000.0 << " " << sweep_stop_mv / 1000.0 << " "
         << sweep_step_mv / 1000.0 << "\n"
         << "let pad = v(" << pad << ")\n"
         << "let into_pad = -i(vpad)\n"
         << "let power = -i(vesd_vdd)\n"
         << "let esd_ground = i(vesd_vss)\n"
         << "let termination = i(vterm)\n"
         << "let hold = i(vhold)\n"
         << "set wr_singlescale\nset wr_vecnames\n"
         << "wrdata sweep.txt pad into_pad power esd_ground termination hold\n.endc\n.end\n";
    return deck.str();
}

// Both pads driven in antiphase at their bias. The admittance of one side in
// that mode is what a 100 ohm differential reference sees through each pad.
std::string ac_deck(double pad_p, double pad_n) {
    std::ostringstream deck;
    deck << "Jaspra pad admittance, differential drive\n\n"
         << supplies() << "vpadp inp 0 dc " << format("%.6f", pad_p) << " ac 0.5\n"
         << "vpadn inn 0 dc " << format("%.6f", pad_n) << " ac -0.5\n"
         << "xesdp inp vdda 0 esd\nxesdn inn vdda 0 esd\n" << afe("inp", "inn") << eye_load()
         << "\n.control\nset num_threads=1\n"
         << "ac dec 100 10e6 1e9\n"
         << "let side = (i(vpadn) - i(vpadp)) / (v(inp) - v(inn))\n"
         << "let side_c = imag(side) / (2 * pi * frequency)\n"
         << "let side_g = real(side)\n"
         << "let last = length(frequency) - 1\n"
         << "let f_first = real(frequency[0])\n"
         << "let f_last = real(frequency[last])\n"
         << "let c_first = real(side_c[0])\n"
         << "let c_last = real(side_c[last])\n"
         << "let g_first = real(side_g[0])\n"
         << "let g_last = real(side_g[last])\n"
         << "print f_first f_last c_first c_last g_first g_last\n.endc\n.end\n";
    return deck.str();
}

// wrdata table with one scale column first; every named column must be there
std::map<std::string, std::vector<double>> read_columns(const fs::path& path, const std::vector<std::string>& names) {
    std::istringstream lines(read_text(path.string()));
    std::vector<std::string> header;
    std::vector<std::vector<double>> columns;
    int line_number = 0;
    for (std::string line; std::getline(lines, line);) {
        ++line_number;
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;) fields.push_back(word);
        if (fields.empty()) continue;
        if (header.empty()) {
            header = fields;
            columns.resize(header.size());
            continue;
        }
        if (fields.size() != header.size())
            throw std::runtime_error(path.string() + ":" + std::to_string(line_number) + ": row length");
        for (std::size_t k = 0; k < fields.size(); ++k)
            columns[k].push_back(finite_number(fields[k], path.string() + ":" + std::to_string(line_number)));
    }
    std::map<std::string, std::vector<double>> table;
    for (const auto& name : names) {
        auto found = std::find(header.begin(), header.end(), name);
        if (found == header.end()) throw std::runtime_error(path.string() + ": no column " + name);
        table[name] = columns[found - header.begin()];
    }
    return table;
}

struct PadSweep {
    std::vector<double> gnd_amps;    // esd ground pin and termination, at each swept pin voltage
    std::vector<double> power_amps;  // esd supply pin
};

struct CornerRun {
    Corner corner;
    double vcm_bias = 0, pad_p = 0, pad_n = 0;
    PadSweep sweep[2];
    double c_first = 0, c_last = 0, g_first = 0, g_last = 0;
};

std::size_t sweep_points() { return (sweep_stop_mv - sweep_start_mv) / sweep_step_mv + 1; }

std::size_t sweep_index(int pin_mv) {
    if (pin_mv < sweep_start_mv || pin_mv > sweep_stop_mv || (pin_mv - sweep_start_mv) % sweep_step_mv != 0)
        throw std::runtime_error("no swept point at " + std::to_string(pin_mv) + " mV");
    return (pin_mv - sweep_start_mv) / sweep_step_mv;
}

PadSweep run_sweep(const Options& options, const Corner& corner, const std::string& pad, double vcm_bias) {
    fs::path folder = options.dir / corner.name / ("sweep_" + pad);
    fs::create_directories(folder);
    fs::path deck = folder / "pad_sweep.sp";
    write_text(deck, sweep_deck(pad, vcm_bias));
    run_deck(deck, {options.root, corner.name, folder, {"sweep.txt"}});
    auto table = read_columns(folder / "sweep.txt",
                              {"v-sweep", "pad", "into_pad", "power", "esd_ground", "termination", "hold"});
    std::string where = corner.name + " " + pad + " sweep";
    const auto& scale = table["v-sweep"];
    if (scale.size() != sweep_points()) throw std::runtime_error(where + ": wrong number of points");

    PadSweep sweep;
    for (std::size_t k = 0; k < scale.size(); ++k) {
        double expected = (sweep_start_mv + int(k) * sweep_step_mv) / 1000.0;
        if (std::fabs(scale[k] - expected) > 1e-6 || std::fabs(table["pad"][k] - expected) > 1e-6)
            throw std::runtime_error(where + ": point " + std::to_string(k) + " is not at " + std::to_string(expected));
        double gnd = table["esd_ground"][k] + table["termination"][k];
        double power = table["power"][k];
        double total = table["into_pad"][k];
        // the three paths carry all of the pad's current
        if (std::fabs(total - gnd - power) > 1e-9 + 1e-6 * std::fabs(total))
            throw std::runtime_error(where + ": the pad's current is not the sum of its paths at " +
                                     std::to_string(expected) + " V");
        sweep.gnd_amps.push_back(gnd);
        sweep.power_amps.push_back(power);
    }

    // The termination current must come back through the hold. A source on a
    // node name that ngspice did not connect would carry nothing.
    double termination = table["termination"].back(), hold = table["hold"].back();
    if (!(std::fabs(termination) > 10e-3) || std::fabs(hold - termination) > 0.05 * std::fabs(termination))
        throw std::runtime_error(where + ": the hold on xafe.vcm carries " + std::to_string(hold) +
                                 " A against a termination current of " + std::to_string(termination) + " A");
    return sweep;
}

CornerRun run_corner(const Options& options, const Corner& corner) {
    CornerRun run;
    run.corner = corner;

    fs::path folder = options.dir / corner.name / "bias";
    fs::create_directories(folder);
    write_text(folder / "pad_bias.sp", bias_deck());
    auto bias = run_deck(folder / "pad_bias.sp", {options.root, corner.name, folder, {}});
    run.vcm_bias = figure(bias, "vcm_bias");
    run.pad_p = figure(bias, "pad_p");
    run.pad_n = figure(bias, "pad_n");

    // the two pads at once, one ngspice each
    std::vector<std::future<void>> sweeps;
    for (int side = 0; side < 2; ++side)
        sweeps.push_back(std::async(std::launch::async, [&, side] {
            run.sweep[side] = run_sweep(options, corner, side == 0 ? "inp" : "inn", run.vcm_bias);
        }));
    wait_for_all(sweeps);

    folder = options.dir / corner.name / "ac";
    fs::create_directories(folder);
    write_text(folder / "pad_ac.sp", ac_deck(run.pad_p, run.pad_n));
    auto ac = run_deck(folder / "pad_ac.sp", {options.root, corner.name, folder, {}});
    if (std::fabs(figure(ac, "f_first") - 10e6) > 1 || std::fabs(figure(ac, "f_last") - 1e9) > 100)
        throw std::runtime_error(corner.name + ": the AC run does not span 10 MHz to 1 GHz");
    run.c_first = figure(ac, "c_first");
    run.c_last = figure(ac, "c_last");
    run.g_first = figure(ac, "g_first");
    run.g_last = figure(ac, "g_last");
    if (!(run.c_last > 0) || !(run.g_first > 0))
        throw std::runtime_error(corner.name + ": the pad admittance is not a conductance and a capacitance");

    std::printf("%-8s vcm %.4f V, pads %.4f and %.4f V, C %.1f fF at 10 MHz and %.1f fF at 1 GHz, "
                "G %.3f mS and %.3f mS\n",
                corner.name.c_str(), run.vcm_bias, run.pad_p, run.pad_n, run.c_first * 1e15, run.c_last * 1e15,
                run.g_first * 1e3, run.g_last * 1e3);
    std::fflush(stdout);
    return run;
}

// Tables

// Below 10 pA the current is ngspice's gmin (1 pS across every junction) more
// than the device, and its last digits follow the solver's path, so it is
// written as 0.
double tidy(double amps) { return std::fabs(amps) < 10e-12 ? 0.0 : amps; }

// side 0 and 1 are the pads inp and inn, 2 their mean
double pad_amps(const CornerRun& run, bool power, int side, std::size_t k) {
    auto at = [&](int pad) { return power ? run.sweep[pad].power_amps[k] : run.sweep[pad].gnd_amps[k]; };
    return side < 2 ? at(side) : (at(0) + at(1)) / 2;
}

ibis::ClampTable gnd_table(const std::vector<CornerRun>& runs, int side) {
    ibis::ClampTable table;
    for (int mv : table_rows_mv()) {
        ibis::ClampRow row{mv / 1000.0, {}};
        for (const auto& run : runs) row.amps[run.corner.column] = tidy(pad_amps(run, false, side, sweep_index(mv)));
        table.push_back(row);
    }
    return table;
}

// [POWER Clamp] rows are at Vcc minus the pin voltage, each column at its own Vcc
ibis::ClampTable power_table(const std::vector<CornerRun>& runs, int side) {
    ibis::ClampTable table;
    for (int mv : table_rows_mv()) {
        ibis::ClampRow row{mv / 1000.0, {}};
        for (const auto& run : runs) {
            int vcc_mv = static_cast<int>(std::lround(run.corner.vdd * 1000));
            row.amps[run.corner.column] = tidy(pad_amps(run, true, side, sweep_index(vcc_mv - mv)));
        }
        table.push_back(row);
    }
    return table;
}

// The file

std::string three(const std::array<double, 3>& values, const char* pattern) {
    std::string text;
    for (int column = 0; column < 3; ++column) {
        std::string value = format(pattern, values[column]);
        text += value + std::string(column < 2 ? std::max<std::size_t>(1, 12 - value.size()) : 0, ' ');
    }
    return text;
}

std::string table_text(const ibis::ClampTable& table) {
    std::ostringstream text;
    text << "| voltage       I(typ)       I(min)       I(max)\n";
    for (const auto& row : table) {
        char line[80];
        std::snprintf(line, sizeof line, "%9.3f %12.4e %12.4e %12.4e\n", row.volts, row.amps[0], row.amps[1],
                      row.amps[2]);
        text << line;
    }
    return text.str();
}

std::string femtofarads(double farads) { return format("%.1f", farads * 1e15) + "fF"; }

std::string ibis_file(const std::vector<CornerRun>& runs, bool extracted) {
    const CornerRun& typical = runs[ibis::typ];
    const CornerRun& slow = runs[ibis::min];
    const CornerRun& fast = runs[ibis::max];
    std::array<double, 3> vcc{}, temperature{}, corner_c{};
    for (const auto& run : runs) {
        vcc[run.corner.column] = run.corner.vdd;
        temperature[run.corner.column] = run.corner.temperature;
        corner_c[run.corner.column] = run.c_last;
    }

    // Tools without [C Comp Corner] pair C_comp max with the slow tables and
    // min with the fast ones, so the corners must fall in that order.
    if (!(fast.c_last < typical.c_last && typical.c_last < slow.c_last))
        throw std::runtime_error("C_comp is not largest at slow and smallest at fast, so C_comp min and max "
                                 "would pair with the wrong corners");
    std::array<double, 3> c_comp{typical.c_last, fast.c_last, slow.c_last};

    double pad_bias = (typical.pad_p + typical.pad_n) / 2;
    std::string gnd_text = table_text(gnd_table(runs, 2)), power_text = table_text(power_table(runs, 2));
    bool pads_agree = table_text(gnd_table(runs, 0)) == table_text(gnd_table(runs, 1)) &&
                      table_text(power_table(runs, 0)) == table_text(power_table(runs, 1));

    std::ostringstream file;
    file << "[IBIS Ver]       7.0\n"
         << "|\n"
         << "| Generated by ibisgen (ibis/ibisgen.cpp) with make ibis-write from the\n"
         << "| project root. Do not edit by hand: make ibis generates it again and\n"
         << "| fails when the two differ.\n";
    if (extracted)
        file << "| Netlist: the drawn afe's extraction (signoff extract signoff/afe.toml afe)\n";
    else
        file << "| Netlist: the afe schematic (spice/afe.sp and its blocks)\n";
    file << "| with the esd cell, in ngspice 45 at the typical, slow and fast corners of\n"
         << "| benches/corners.\n"
         << "|\n"
         << "[File Name]      jaspra.ibs\n"
         << "[File Rev]       1.0\n"
         << "[Source]         ngspice runs of the Jaspra pads: the esd cell (kit ESD\n"
         << "                 diodes and pad metal) and the afe's input (termination,\n"
         << "                 vcm and the CTLE gates), with the eye-node load of\n"
         << "                 bench rl in the operating point and AC runs.\n"
         << "[Notes]          Receiver only. The board couples the pads through\n"
         << "                 capacitors, and each pad sits at the termination's\n"
         << "                 centre tap vcm. The equalizer and slicers are in the\n"
         << "                 algorithmic model.\n"
         << "|\n"
         << "[Component]      jaspra\n"
         << "[Manufacturer]   Jaspra project\n"
         << "[Package]\n"
         << "| The figures are at the die pads, with no package.\n"
         << "| variable       typ          min          max\n"
         << "R_pkg            0            NA           NA\n"
         << "L_pkg            0nH          NA           NA\n"
         << "C_pkg            0pF          NA           NA\n"
         << "|\n"
         << "[Pin]  signal_name  model_name\n"
         << "inp    inp          jaspra_rx\n"
         << "inn    inn          jaspra_rx\n"
         << "vdd    vdd          POWER\n"
         << "vss    vss          GND\n"
         << "|\n"
         << "[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max\n"
         << "inp         inn      20mV   0ns         NA          NA\n"
         << "| The middle slicers decide at 0 V differential. 20 mV is half of the\n"
         << "| specification's smallest eye at the slicer inputs (40 mV), the overdrive\n"
         << "| a decision needs on either side of the threshold.\n"
         << "|\n"
         << "[Model]          jaspra_rx\n"
         << "Model_type       Input\n"
         << "Vinl = " << format("%.3f", pad_bias - 0.010) << "\n"
         << "Vinh = " << format("%.3f", pad_bias + 0.010) << "\n"
         << "| Vinl and Vinh lie 10 mV either side of the pad's own bias at typical\n"
         << "| (" << format("%.4f", pad_bias) << " V), the single-ended half of vdiff.\n"
         << "|\n"
         << "| variable       typ          min          max\n"
         << "C_comp           " << femtofarads(c_comp[0]) << std::string(13 - femtofarads(c_comp[0]).size(), ' ')
         << femtofarads(c_comp[1]) << std::string(13 - femtofarads(c_comp[1]).size(), ' ') << femtofarads(c_comp[2])
         << "\n"
         << "| C_comp is Im(Y)/(2 pi f) at 1 GHz, Y being one pad's admittance while\n"
         << "| both pads are driven in antiphase at their bias, the mode in which a\n"
         << "| 100 ohm differential line sees them. 1 GHz is the top of the return-loss\n"
         << "| band, where the capacitance sets the worst match. At 10 MHz the same pad\n"
         << "| gives " << format("%.1f", typical.c_first * 1e15) << ", " << format("%.1f", slow.c_first * 1e15)
         << " and " << format("%.1f", fast.c_first * 1e15) << " fF (typical, slow, fast). min and max are the\n"
         << "| smallest and largest value; [C Comp Corner] gives the value of each corner.\n"
         << "[C Comp Corner]\n"
         << "C_comp           " << femtofarads(corner_c[0]) << std::string(13 - femtofarads(corner_c[0]).size(), ' ')
         << femtofarads(corner_c[1]) << std::string(13 - femtofarads(corner_c[1]).size(), ' ')
         << femtofarads(corner_c[2]) << "\n"
         << "|\n"
         << "| typ, min and max are the typical, slow and fast corners.\n"
         << "[Temperature Range]  " << three(temperature, "%g") << "\n"
         << "[Voltage Range]      " << three(vcc, "%g") << "\n"
         << "|\n"
         << "| Each pad was swept in DC with the other undriven. "
         << (pads_agree ? "Both gave the same tables\n| to the digits written here.\n"
                        : "The tables are the mean of\n| the two pads, which differ in the digits written here.\n")
         << "| During the sweeps a voltage source held the afe's internal node vcm\n"
         << "| (xafe.vcm) at its operating point with both pads undriven: "
         << format("%.4f", typical.vcm_bias) << ",\n"
         << "| " << format("%.4f", slow.vcm_bias) << " and " << format("%.4f", fast.vcm_bias)
         << " V. Each pad then sees its 50 ohm to a stiff vcm, as a\n"
         << "| differential signal does, and not in series with the 1.4 kohm divider.\n"
         << "| The termination is counted in [GND Clamp] only. [POWER Clamp] holds the\n"
         << "| current of the esd cell's supply pin, [GND Clamp] that of its ground pin\n"
         << "| plus the current into the afe, each read on its own 0 V source.\n"
         << "|\n"
         << "[GND Clamp]\n"
         << gnd_text << "|\n"
         << "[POWER Clamp]\n"
         << power_text << "|\n"
         << "[Algorithmic Model]\n"
         << "Executable Linux_gcc_64 jaspra_ami.so jaspra.ami\n"
         << "[End Algorithmic Model]\n"
         << "|\n"
         << "[End]\n";
    return file.str();
}

Options parse_options(int argc, char** argv) {
    Options options;
    for (int k = 1; k < argc; ++k) {
        std::string key = argv[k];
        if (k + 1 >= argc) throw std::runtime_error("no value for " + key);
        std::string value = argv[++k];
        if (key == "--root") options.root = value;
        else if (key == "--dir") options.dir = value;
        else if (key == "--out") options.out = value;
        else if (key == "--afe") options.afe = value;
        else throw std::runtime_error("unknown option " + key);
    }
    if (options.out.empty()) throw std::runtime_error("usage: ibisgen --out FILE [--afe EXTRACTED] [--dir DIR] [--root DIR]");
    return options;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        Options options = parse_options(argc, argv);
        options.root = fs::absolute(options.root);
        options.dir = fs::absolute(options.dir);
        fs::remove(options.out);

        // The netlist comes from the options alone, never from a variable left in the shell.
        unsetenv("SIGNOFF_HEADER");
        unsetenv("SIGNOFF_NETLIST");
        if (options.afe.empty()) {
            unsetenv("AFE_NETLIST");
        } else {
            if (!fs::is_regular_file(options.afe)) throw std::runtime_error("no extracted afe at " + options.afe.string());
            setenv("AFE_NETLIST", fs::absolute(options.afe).c_str(), 1);
        }

        std::vector<CornerRun> runs;
        runs.push_back(run_corner(options, read_corner(options.root, "typical", ibis::typ)));
        runs.push_back(run_corner(options, read_corner(options.root, "slow", ibis::min)));
        runs.push_back(run_corner(options, read_corner(options.root, "fast", ibis::max)));

        std::string text = ibis_file(runs, !options.afe.empty());
        if (!options.out.parent_path().empty()) fs::create_directories(options.out.parent_path());
        write_text(options.out, text);
        std::printf("ibisgen: wrote %s\n", options.out.c_str());
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "ibisgen: %s\n", error.what());
        return 1;
    }
}
