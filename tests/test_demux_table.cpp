// Known answers for the demultiplexer timing table, run on plain ngspice waveforms
#include <cstdlib>
#include <filesystem>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "check.hpp"
#include "decks.hpp"
#include "spice.hpp"

using namespace jaspra;
namespace fs = std::filesystem;

namespace {

const char* shared_code = "benches/demux_timing.ctl";

struct Row {
    int number = 0;
    std::string reference, edge, node;
    double setup_ps = 0, hold_ps = 0;
};

struct Result {
    std::map<std::string, double> figures;
    std::vector<Row> rows;
};

struct Scratch {
    fs::path path;
    Scratch() {
        std::string pattern = (fs::temp_directory_path() / "jaspra_demux_table_XXXXXX").string();
        if (!mkdtemp(pattern.data())) throw std::runtime_error("cannot make a scratch folder");
        path = pattern;
    }
    ~Scratch() { fs::remove_all(path); }
};

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// Replaces the one occurrence of from, so that a case never passes on an edit that missed
std::string replaced(std::string text, const std::string& from, const std::string& to) {
    auto at = text.find(from);
    if (at == std::string::npos || text.find(from, at + 1) != std::string::npos)
        throw std::runtime_error("test input holds '" + from + "' other than once");
    return text.replace(at, from.size(), to);
}

std::string good_deck() { return read_text("tests/cases/demux_table.cir"); }
std::string good_rows() { return read_text("tests/cases/demux_table_rows.ctl"); }

// Rows printed as "timing row N REFERENCE EDGE NODE setup S ps hold H ps"
std::vector<Row> printed_rows(const std::string& log) {
    std::vector<Row> rows;
    std::istringstream lines(log);
    for (std::string line; std::getline(lines, line);) {
        if (line.rfind("timing row ", 0) != 0) continue;
        std::istringstream words(line);
        Row row;
        std::string timing, word_row, setup, setup_unit, hold, hold_unit, extra;
        words >> timing >> word_row >> row.number >> row.reference >> row.edge >> row.node >> setup >> row.setup_ps >>
            setup_unit >> hold >> row.hold_ps >> hold_unit;
        if (!words || setup != "setup" || hold != "hold" || setup_unit != "ps" || hold_unit != "ps" || (words >> extra))
            throw std::runtime_error("unreadable timing row: " + line);
        rows.push_back(row);
    }
    return rows;
}

void prepare(const Scratch& scratch, const std::string& deck, const std::string& rows) {
    if (!fs::is_regular_file(shared_code)) throw std::runtime_error(std::string("no ") + shared_code);
    // ngspice reads "//" as the start of a comment, so the root must not end in a slash
    std::string root = fs::current_path().string();
    write_text(scratch.path / "table.cir", replaced(deck, "$ROOT", root));
    write_text(scratch.path / "timing_rows.ctl", rows);
}

Result run_table(const std::string& rows, const std::string& deck = good_deck()) {
    Scratch scratch;
    prepare(scratch, deck, rows);
    run_ngspice((scratch.path / "table.cir").string(), scratch.path.string(), "table.log");
    std::string log = read_text((scratch.path / "table.log").string());
    return {parse_figures(log, "table.log"), printed_rows(log)};
}

// The deck must stop on its own with exit 1, and its error line is returned
std::string failure_of(const std::string& rows, const std::string& deck = good_deck()) {
    Scratch scratch;
    prepare(scratch, deck, rows);
    std::string thrown;
    try {
        run_ngspice((scratch.path / "table.cir").string(), scratch.path.string(), "table.log");
    } catch (const std::exception& error) {
        thrown = error.what();
    }
    if (!contains(thrown, "exited with 1")) throw std::runtime_error("the table did not stop: '" + thrown + "'");

    std::istringstream lines(read_text((scratch.path / "table.log").string()));
    for (std::string line; std::getline(lines, line);)
        if (line.rfind("error: ", 0) == 0) return line;
    throw std::runtime_error("the table stopped without an error line");
}

struct Expected {
    const char* reference;
    const char* edge;
    const char* node;
    double setup_ps, hold_ps;
};

// Answers of the rows in tests/cases/demux_table_rows.ctl, worked from the pulse sources
const Expected good_answers[] = {
    {"clka", "rise", "datb", 1500, 500}, {"clka", "rise", "dat", 1700, 300},  {"clka", "rise", "dat", 1700, 300},
    {"clka", "fall", "datb", 500, 1500}, {"clkb", "rise", "datb", 1000, 1000}, {"clkb", "rise", "dat", 1200, 800},
    {"clka", "fall", "dat", 700, 1300},  {"clka", "rise", "datb", 1500, 500}, {"clkb", "fall", "datb", 1000, 1000},
    {"clka", "fall", "dat", 700, 1300},  {"clka", "fall", "datc", 200, 1200}, {"clkb", "fall", "dat", 1200, 800},
    {"clka", "rise", "late", 1700, 300}, {"wake", "rise", "dat", 1100, 900},
};
constexpr int good_count = sizeof(good_answers) / sizeof(good_answers[0]);
constexpr double tolerance_ps = 1;

void check_rows(const std::vector<Row>& rows, bool reversed) {
    CHECK(static_cast<int>(rows.size()) == good_count);
    for (int k = 0; k < good_count; ++k) {
        const Expected& expected = good_answers[reversed ? good_count - 1 - k : k];
        CHECK(rows[k].number == k + 1);
        CHECK(rows[k].reference == expected.reference);
        CHECK(rows[k].edge == expected.edge);
        CHECK(rows[k].node == expected.node);
        CHECK_NEAR(rows[k].setup_ps, expected.setup_ps, tolerance_ps);
        CHECK_NEAR(rows[k].hold_ps, expected.hold_ps, tolerance_ps);
    }
}

void check_worsts(const std::map<std::string, double>& figures) {
    CHECK_NEAR(figure(figures, "demux_slicer_delay_ps"), 300, tolerance_ps);
    CHECK_NEAR(figure(figures, "demux_setup_margin_ps"), 500, tolerance_ps);
    CHECK_NEAR(figure(figures, "demux_hold_margin_ps"), 300, tolerance_ps);
    CHECK_NEAR(figure(figures, "demux_first_stage_margin_ps"), 800, tolerance_ps);
    CHECK_NEAR(figure(figures, "demux_second_stage_margin_ps"), 500, tolerance_ps);
    CHECK_NEAR(figure(figures, "demux_latch_margin_ps"), 700, tolerance_ps);
    CHECK_NEAR(figure(figures, "demux_handover_margin_ps"), 200, tolerance_ps);
    CHECK_NEAR(figure(figures, "demux_inner_margin_ps"), 200, tolerance_ps);
}

// Same rows, last first
std::string reversed_rows(const std::string& rows) {
    std::istringstream lines(rows);
    std::vector<std::string> table;
    std::string head;
    for (std::string line; std::getline(lines, line);) {
        if (line.rfind("set table = ( $table ", 0) == 0)
            table.push_back(line);
        else
            head += line + "\n";
    }
    std::string text = head;
    for (auto row = table.rbegin(); row != table.rend(); ++row) text += *row + "\n";
    return text;
}

const std::string row_7 = "set table = ( $table 4 clka fall dat  2n )";

std::string with_row_7(const std::string& row) { return replaced(good_rows(), row_7, row); }

// Restores PATH when the test ends
struct SavedPath {
    std::string value;
    SavedPath() : value(std::getenv("PATH") ? std::getenv("PATH") : "") {}
    ~SavedPath() { setenv("PATH", value.c_str(), 1); }
};

}  // namespace

TEST(demux_table_known_answers) {
    auto result = run_table(good_rows());
    check_rows(result.rows, false);
    check_worsts(result.figures);
}

TEST(demux_table_rows_in_reverse_order) {
    auto result = run_table(reversed_rows(good_rows()));
    check_rows(result.rows, true);
    check_worsts(result.figures);
}

TEST(demux_table_is_the_bench_code) {
    std::string bench = read_text("benches/demux.sp");
    CHECK(contains(bench, ".include $ROOT/benches/demux_timing.ctl"));
    CHECK(!contains(bench, "let demux_inner_margin_ps"));
    CHECK(!contains(bench, "let row_setup"));
    CHECK(contains(read_text(shared_code), "let demux_inner_margin_ps"));
}

TEST(demux_table_fails_on_quiet_nodes) {
    CHECK(failure_of(with_row_7("set table = ( $table 4 clka fall quiet 2n )")) ==
          "error: timing row 7 sees no change of quiet in the checked window");
    CHECK(failure_of(with_row_7("set table = ( $table 4 quiet fall dat 2n )")) ==
          "error: timing row 7 finds no fall edge of quiet after the start-up");
    CHECK(failure_of(with_row_7("set table = ( $table 4 once rise dat 2n )")) ==
          "error: timing row 7 finds a single rise edge of once");
}

TEST(demux_table_fails_on_nodes_named_like_its_vectors) {
    CHECK(failure_of(with_row_7("set table = ( $table 4 step fall dat 2n )")) ==
          "error: timing row 7 names step, which the timing table writes");
    CHECK(failure_of(with_row_7("set table = ( $table 4 clka fall x 2n )")) ==
          "error: timing row 7 names x, which the timing table writes");
}

// Every vector that the table code assigns must be on its own list of names that a row may not use
TEST(demux_table_lists_every_vector_it_writes) {
    std::string code = read_text(shared_code);
    std::set<std::string> listed;
    std::set<std::string> written;
    std::istringstream lines(code);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string first, name;
        words >> first;
        if (first == "let" && (words >> name)) {
            written.insert(name.substr(0, name.find('[')));
        } else if (first == "set" && (words >> name) && name == "work_vectors") {
            std::string word;
            while (words >> word)
                if (word != "=" && word != "(" && word != ")" && word != "$work_vectors") listed.insert(word);
        }
    }
    CHECK(written.size() > 20);
    for (const auto& name : written)
        if (!listed.count(name)) check::fail(__FILE__, __LINE__, "vector " + name + " is written but not listed");
    for (const char* input : {"time", "npts", "dt", "index", "vhalf", "tstart", "tend"}) CHECK(listed.count(input));
}

TEST(demux_table_fails_on_misspelt_nodes) {
    CHECK(failure_of(with_row_7("set table = ( $table 4 clka fall dta 2n )")) ==
          "error: timing row 7 sees no change of dta in the checked window");
    CHECK(failure_of(with_row_7("set table = ( $table 4 clkaa fall dat 2n )")) ==
          "error: timing row 7 finds no fall edge of clkaa after the start-up");
}

TEST(demux_table_fails_on_bad_edge_words) {
    CHECK(failure_of(with_row_7("set table = ( $table 4 clka rising dat 2n )")) ==
          "error: timing row 7 has edge rising instead of rise or fall");
    CHECK(failure_of(with_row_7("set table = ( $table 4 clka dat fall 2n )")) ==
          "error: timing row 7 has edge dat instead of rise or fall");
}

TEST(demux_table_fails_on_wrong_periods) {
    CHECK(contains(failure_of(with_row_7("set table = ( $table 4 clka fall dat 1n )")),
                   "error: timing row 7 expects clka to repeat after 1"));
    CHECK(contains(failure_of(with_row_7("set table = ( $table 4 clka fall dat 4n )")),
                   "error: timing row 7 expects clka to repeat after 4"));
    CHECK(failure_of(with_row_7("set table = ( $table 4 clka fall dat 0 )")) == "error: timing row 7 has no period");
    CHECK(failure_of(with_row_7("set table = ( $table 4 clka fall dat -2n )")) == "error: timing row 7 has no period");
    CHECK(failure_of(with_row_7("set table = ( $table 4 clka fall dat fast )")) ==
          "error: timing row 7 has no period");
    CHECK(failure_of(with_row_7("set table = ( $table 4 clka fall dat dat )")) == "error: timing row 7 has no period");
}

TEST(demux_table_fails_on_short_rows) {
    CHECK(failure_of(with_row_7("set table = ( $table 4 clka dat 2n )")) ==
          "error: the timing table does not have five words a row");
    CHECK(failure_of(with_row_7("set table = ( $table 4 clka fall dat 2n 2n )")) ==
          "error: the timing table does not have five words a row");
    CHECK(failure_of("set table = ( )\n") == "error: the timing table does not have five words a row");
    CHECK(failure_of("* no table\n") == "error: there is no timing table");
}

TEST(demux_table_fails_on_bad_groups) {
    CHECK(failure_of(with_row_7("set table = ( $table 7 clka fall dat 2n )")) ==
          "error: timing row 7 has group 7 instead of 1 to 6");
    CHECK(failure_of(with_row_7("set table = ( $table 0 clka fall dat 2n )")) ==
          "error: timing row 7 has group 0 instead of 1 to 6");
    CHECK(failure_of(with_row_7("set table = ( $table four clka fall dat 2n )")) ==
          "error: timing row 7 has group four instead of 1 to 6");
    CHECK(failure_of(with_row_7("set table = ( $table clka 4 fall dat 2n )")) ==
          "error: timing row 7 has group clka instead of 1 to 6");

    std::string no_group_4 = replaced(with_row_7(""), "set table = ( $table 4 clka rise datb 2n )", "");
    CHECK(failure_of(no_group_4) == "error: timing group 4 has no row");
}

TEST(demux_table_fails_on_a_bad_window) {
    const char* message =
        "error: the timing table needs npts, dt, index, vhalf and a window from tstart to tend inside the run";
    CHECK(failure_of(good_rows(), replaced(good_deck(), "let tend = 20n", "let tend = 30n")) == message);
    CHECK(failure_of(good_rows(), replaced(good_deck(), "let tend = 20n", "let tend = 3n")) == message);
    CHECK(failure_of(good_rows(), replaced(good_deck(), "let index = vector(npts)\n", "")) == message);
}

TEST(demux_table_fails_without_ngspice) {
    SavedPath saved;
    setenv("PATH", "/nonexistent", 1);
    std::string thrown;
    try {
        run_table(good_rows());
    } catch (const std::exception& error) {
        thrown = error.what();
    }
    CHECK(contains(thrown, "exited with 127"));
}
