#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <string>
#include <sys/wait.h>

#include "check.hpp"
#include "spice.hpp"
#include "waveform.hpp"

using namespace jaspra;
namespace fs = std::filesystem;

namespace {

std::string case_file(const std::string& name) { return "tests/cases/" + name; }

template <typename Body>
std::string error_of(Body body) {
    try {
        body();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// Each run gets its own scratch folder, removed when the test ends
struct Scratch {
    std::string path;
    Scratch() {
        std::string pattern = (fs::temp_directory_path() / "jaspra_spice_XXXXXX").string();
        if (!mkdtemp(pattern.data())) throw std::runtime_error("cannot make a scratch folder");
        path = pattern;
    }
    ~Scratch() { fs::remove_all(path); }
};

// benches/run.sh as the sign-off calls it, with a header without models and
// a stand-in cell netlist; returns its exit code
int run_bench_runner(const std::string& deck, const std::string& netlist, const std::string& folder) {
    setenv("SIGNOFF_HEADER", fs::absolute(case_file("runner_header.spice")).c_str(), 1);
    setenv("SIGNOFF_NETLIST", fs::absolute(case_file(netlist)).c_str(), 1);
    std::string command = "benches/run.sh " + case_file(deck) + " typical " + folder + " > " + folder + ".out 2>&1";
    int status = std::system(command.c_str());
    unsetenv("SIGNOFF_HEADER");
    unsetenv("SIGNOFF_NETLIST");
    return status != -1 && WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

int definitions(const std::string& netlist_path, const std::string& name) {
    std::ifstream file(netlist_path);
    int count = 0;
    for (std::string line; std::getline(file, line);)
        if (defines_subcircuit(line, name)) ++count;
    return count;
}

}  // namespace

TEST(spice_error_lines_found) {
    CHECK(first_error_line(read_text(case_file("spice_clean.log"))).empty());
    CHECK(contains(first_error_line(read_text(case_file("spice_bad_model.log"))), "Error on line 3"));
    CHECK(contains(first_error_line(read_text(case_file("spice_failed_meas.log"))), "measure  t50"));

    const char* bad[] = {"Error: no such vector", "stderr: error: unknown parameter",
                         "could not find a valid modelname", "Warning: singular matrix:  check node c",
                         "doAnalyses: Timestep too small", "iteration limit reached",
                         "Warning: redefinition of .subckt half, ignored"};
    for (const char* line : bad) CHECK(first_error_line(std::string("ok = 1\n") + line + "\nx = 2\n") == line);
    CHECK(first_error_line("errors = 0\nno problems here\n").empty());
}

TEST(spice_figures_from_echo_print_and_meas) {
    auto figures = read_figures(case_file("spice_figures.log"));
    CHECK(figures.size() == 6);
    CHECK(figure(figures, "tcross") == 8.334295e-11);
    CHECK(figure(figures, "vmax") == 2.543586e-01);
    CHECK(figure(figures, "dly") == 2.351718e-10);
    CHECK(figure(figures, "lane.eye_worst") == -0.0125);
    CHECK(figure(figures, "x") == 1.5e-3);
    CHECK(figure(figures, "tau") == 1e-9);
    CHECK_THROWS(figure(figures, "bad"));
    CHECK_THROWS(figure(figures, "TEMP"));

    auto real = read_figures(case_file("spice_clean.log"));
    CHECK(real.size() == 5);
    CHECK(figure(real, "figure") == 0.0015);
}

TEST(spice_figures_reject_garbled_logs) {
    CHECK(contains(error_of([] { read_figures(case_file("spice_garbled_figure.log")); }), "lane.eye_worst"));
    CHECK(contains(error_of([] { read_figures(case_file("spice_empty_value.log")); }), "vmax"));
    CHECK(contains(error_of([] { read_figures(case_file("spice_duplicate.log")); }), "twice"));
    CHECK(contains(error_of([] { read_figures(case_file("spice_blank.log")); }), "empty log"));
    CHECK(contains(error_of([] { read_figures(case_file("missing.log")); }), "cannot open"));
    CHECK_THROWS(parse_figures("gain = 1.5dB\n", "inline"));
    CHECK_THROWS(parse_figures("gain = nan\n", "inline"));
    CHECK(parse_figures("Doing analysis at TEMP = 27 and TNOM = 27\n", "inline").empty());
}

TEST(spice_runs_a_deck_and_reads_its_results) {
    Scratch scratch;
    run_ngspice(case_file("spice_rc.cir"), scratch.path, "rc.log");

    auto figures = read_figures(scratch.path + "/rc.log");
    double expected = 1.0005e-9 + 1e-9 * std::log(2.0);
    CHECK_NEAR(figure(figures, "t50"), expected, 2e-12);
    CHECK_NEAR(figure(figures, "vend"), 1 - std::exp(-2.9995), 1e-3);
    CHECK(figure(figures, "tau") == 1e-9);

    auto wave = read_wrdata(scratch.path + "/rc.dat");
    CHECK_NEAR(crossing_time(wave, "v(out)", 0.5, true, 0), figure(figures, "t50"), 1e-12);
    CHECK_NEAR(value_at(wave, "v(in)", 2e-9), 1.0, 1e-9);
}

TEST(spice_run_fails_on_errors) {
    Scratch scratch;
    CHECK(contains(error_of([&] { run_ngspice(case_file("spice_bad_model.cir"), scratch.path, "bad.log"); }),
                   "exited with"));
    CHECK(contains(error_of([&] { run_ngspice(case_file("spice_failed_meas.cir"), scratch.path, "meas.log"); }),
                   "measure"));
    CHECK(contains(error_of([&] { run_ngspice(case_file("missing.cir"), scratch.path, "x.log"); }), "no deck"));
    CHECK(contains(error_of([&] { run_ngspice(case_file("spice_rc.cir"), scratch.path + "/none", "x.log"); }),
                   "no directory"));
}

TEST(spice_subcircuit_definitions_found) {
    CHECK(defines_subcircuit(".subckt afe inp inn\n", "afe"));
    CHECK(defines_subcircuit("* cells\n  .SUBCKT AFE a b\n", "afe"));
    CHECK(defines_subcircuit("r1 a b 1k\n.subckt\tafe a\n", "AFE"));
    CHECK(!defines_subcircuit(".subckt afe_drawn a b\n", "afe"));
    CHECK(!defines_subcircuit("* .subckt afe a b\n", "afe"));
    CHECK(!defines_subcircuit("xafe a b afe\n.ends afe\n", "afe"));
    CHECK(!defines_subcircuit("", "afe"));
}

// ngspice keeps the 1 kohm half and exits 0; the runner must not
TEST(spice_run_fails_on_a_subcircuit_defined_twice) {
    Scratch scratch;
    CHECK(contains(error_of([&] { run_ngspice(case_file("spice_twice_defined.cir"), scratch.path, "twice.log"); }),
                   "redefinition of .subckt half"));
}

TEST(spice_bench_runner_appends_only_missing_levels) {
    Scratch scratch;

    // a leaf from the netlist, afe and rx_top appended from the tree
    std::string folder = scratch.path + "/half";
    CHECK(run_bench_runner("runner_half.sp", "runner_cells_half.spice", folder) == 0);
    CHECK(figure(read_figures(folder + "/runner_half.log"), "current_ma") == 1);
    CHECK(definitions(folder + "/netlist.spice", "afe") == 1);
    CHECK(definitions(folder + "/netlist.spice", "rx_top") == 1);

    // the netlist's afe of 4 kohm is the one simulated, and the tree's is left out
    folder = scratch.path + "/drawn";
    CHECK(run_bench_runner("runner_drawn_afe.sp", "runner_cells_drawn_afe.spice", folder) == 0);
    CHECK_NEAR(figure(read_figures(folder + "/runner_drawn_afe.log"), "current_ma"), 0.25, 1e-9);
    CHECK(definitions(folder + "/netlist.spice", "afe") == 1);
    CHECK(definitions(folder + "/netlist.spice", "rx_top") == 1);
}

// outside the sign-off, an extracted afe replaces the front end's schematic files
TEST(spice_bench_runner_takes_an_extracted_afe) {
    Scratch scratch;
    std::string folder = scratch.path + "/extracted";
    setenv("SIGNOFF_HEADER", fs::absolute(case_file("runner_header.spice")).c_str(), 1);
    setenv("AFE_NETLIST", fs::absolute(case_file("runner_cells_drawn_afe.spice")).c_str(), 1);
    std::string command = "benches/run.sh " + case_file("runner_drawn_afe.sp") + " typical " + folder + " > " +
                          folder + ".out 2>&1";
    int status = std::system(command.c_str());
    setenv("AFE_NETLIST", fs::absolute(case_file("missing.spice")).c_str(), 1);
    int missing = std::system(("benches/run.sh " + case_file("runner_drawn_afe.sp") + " typical " + folder +
                               "_missing > " + folder + "_missing.out 2>&1").c_str());
    unsetenv("AFE_NETLIST");
    unsetenv("SIGNOFF_HEADER");
    CHECK(WIFEXITED(status) && WEXITSTATUS(status) == 0);
    CHECK_NEAR(figure(read_figures(folder + "/runner_drawn_afe.log"), "current_ma"), 0.25, 1e-9);
    CHECK(definitions(folder + "/netlist.spice", "afe") == 1);
    CHECK(definitions(folder + "/netlist.spice", "ctle") == 0);
    CHECK(definitions(folder + "/netlist.spice", "term") == 0);
    CHECK(definitions(folder + "/netlist.spice", "slicer") == 1);
    CHECK(WIFEXITED(missing) && WEXITSTATUS(missing) == 1);
}

TEST(spice_bench_runner_fails_on_a_subcircuit_defined_twice) {
    Scratch scratch;
    std::string folder = scratch.path + "/twice";
    CHECK(run_bench_runner("runner_twice_defined.sp", "runner_cells_half.spice", folder) == 1);
    CHECK(contains(read_text(folder + "/runner_twice_defined.log"), "redefinition of .subckt half"));
    CHECK(run_bench_runner("runner_drawn_afe.sp", "runner_cells_half.spice", scratch.path + "/unfit") == 1);
    CHECK(run_bench_runner("runner_half.sp", "missing.spice", scratch.path + "/missing") != 0);
}
