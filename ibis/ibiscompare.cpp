// Return loss that the IBIS file implies, against bench rl at the same corners
#include <cmath>
#include <cstdio>
#include <exception>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "pad_model.hpp"
#include "spice.hpp"

using namespace jaspra;

namespace {

struct Options {
    std::string numbers, ibs, afe;
    std::map<std::string, std::string> bench_logs;
};

Options parse_options(int argc, char** argv) {
    Options options;
    for (int k = 1; k < argc; ++k) {
        std::string key = argv[k];
        if (k + 1 >= argc) throw std::runtime_error("no value for " + key);
        std::string value = argv[++k];
        if (key == "--numbers") options.numbers = value;
        else if (key == "--ibs") options.ibs = value;
        else if (key == "--afe") options.afe = value;
        else if (key == "--typical" || key == "--slow" || key == "--fast") options.bench_logs[key.substr(2)] = value;
        else throw std::runtime_error("unknown option " + key);
    }
    if (options.numbers.empty() || options.ibs.empty() || options.bench_logs.size() != 3 ||
        (options.afe != "extracted" && options.afe != "schematic"))
        throw std::runtime_error("usage: ibiscompare --numbers TEXT --ibs FILE --afe extracted|schematic "
                                 "--typical LOG --slow LOG --fast LOG");
    return options;
}

// Bench rl must have run on the netlist that the file was made from
void check_netlist(const std::string& ibs_path, const std::string& afe) {
    std::istringstream lines(read_text(ibs_path));
    for (std::string line; std::getline(lines, line);) {
        if (line.rfind("| Netlist: ", 0) != 0) continue;
        bool extracted = line.find("extraction") != std::string::npos;
        if (extracted != (afe == "extracted"))
            throw std::runtime_error(ibs_path + " was made from another afe netlist: " + line);
        return;
    }
    throw std::runtime_error(ibs_path + ": no Netlist line in the header");
}

}  // namespace

int main(int argc, char** argv) {
    try {
        Options options = parse_options(argc, argv);
        check_netlist(options.ibs, options.afe);
        ibis::PadNumbers pad = ibis::parse_pad_numbers(read_text(options.numbers), options.numbers);

        // pyibis-ami's own impedance at typ, a check on how both read the tables
        ibis::PadBias typical = ibis::pad_bias(pad, ibis::typ);
        double parser_conductance = 1 / pad.parser_zin_ohm;
        if (std::fabs(parser_conductance / typical.conductance_s - 1) > 0.01)
            throw std::runtime_error("pyibis-ami reads " + std::to_string(pad.parser_zin_ohm) + " ohm at typ, this reads " +
                                     std::to_string(1 / typical.conductance_s) + " ohm");

        std::printf("IBIS file against bench rl (%s afe), worst point 10 MHz to 1 GHz, bar %.1f dB\n",
                    options.afe.c_str(), ibis::return_loss_tolerance_db);
        std::printf("%-8s %-6s %8s %9s %8s %9s %9s %11s\n", "corner", "column", "bias V", "side ohm", "C fF",
                    "IBIS dB", "bench dB", "difference");
        int passed = 0, failed = 0;
        const std::pair<const char*, ibis::Column> corners[] = {
            {"typical", ibis::typ}, {"slow", ibis::min}, {"fast", ibis::max}};
        for (const auto& [corner, column] : corners) {
            auto figures = read_figures(options.bench_logs.at(corner));
            auto row = ibis::compare_corner(pad, corner, column, figure(figures, "return_loss_db"),
                                            ibis::return_loss_tolerance_db);
            std::printf("%-8s %-6s %8.4f %9.2f %8.1f %9.2f %9.2f %+11.2f  %s\n", corner, ibis::column_names[column],
                        row.bias_v, 1 / row.conductance_s, row.capacitance_f * 1e15, row.ibis_db, row.bench_db,
                        row.difference_db, row.pass ? "pass" : "FAIL");
            (row.pass ? passed : failed)++;
        }
        std::printf("ibis-test: %d passed, %d failed\n", passed, failed);
        return failed == 0 ? 0 : 1;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "ibiscompare: %s\n", error.what());
        return 1;
    }
}
