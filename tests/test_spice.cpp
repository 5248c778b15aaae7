#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <string>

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

}  // namespace

TEST(spice_error_lines_found) {
    CHECK(first_error_line(read_text(case_file("spice_clean.log"))).empty());
    CHECK(contains(first_error_line(read_text(case_file("spice_bad_model.log"))), "Error on line 3"));
    CHECK(contains(first_error_line(read_text(case_file("spice_failed_meas.log"))), "measure  t50"));

    const char* bad[] = {"Error: no such vector", "stderr: error: unknown parameter",
                         "could not find a valid modelname", "Warning: singular matrix:  check node c",
                         "doAnalyses: Timestep too small", "iteration limit reached"};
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
