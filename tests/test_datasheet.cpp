#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "datasheet.hpp"
#include "spice.hpp"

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

struct Scratch {
    std::string path;
    Scratch() {
        std::string pattern = (fs::temp_directory_path() / "jaspra_datasheet_XXXXXX").string();
        if (!mkdtemp(pattern.data())) throw std::runtime_error("cannot make a scratch folder");
        path = pattern;
    }
    ~Scratch() { fs::remove_all(path); }

    std::string copy(const std::string& name) const {
        std::string target = path + "/" + name;
        fs::copy_file(case_file(name), target);
        return target;
    }
};

std::vector<std::string> cells_of(const std::string& line) {
    std::vector<std::string> cells;
    std::string cell;
    for (size_t i = 1; i < line.size(); ++i) {
        if (line[i] != '|') {
            cell += line[i];
            continue;
        }
        size_t first = cell.find_first_not_of(' ');
        cells.push_back(first == std::string::npos ? "" : cell.substr(first, cell.find_last_not_of(' ') - first + 1));
        cell.clear();
    }
    return cells;
}

std::vector<std::string> lines_of(const std::string& text) {
    std::vector<std::string> lines;
    size_t start = 0;
    for (size_t end; (end = text.find('\n', start)) != std::string::npos; start = end + 1)
        lines.push_back(text.substr(start, end - start));
    lines.push_back(text.substr(start));
    return lines;
}

void update(const std::string& values, const std::string& table, const std::string& sheet) {
    update_datasheet(case_file(values), case_file(table), case_file("datasheet_limits.toml"),
                     "test run of the cases", sheet);
}

// A lock of one row at two corners, for the cases built in memory
Lock small_lock(bool with_samples) {
    Lock lock;
    lock.corners = {{"typical", "tt"}, {"slow", "ss"}};
    LockedRow row;
    row.name = "residual";
    row.bench = "offset";
    row.about = "residual";
    row.samples = with_samples ? 2 : 0;
    lock.rows.push_back(row);
    return lock;
}

TableLine table_line(const std::string& limit, const std::string& worst, const std::string& where,
                     const std::string& status) {
    TableLine line;
    line.about = "residual";
    line.limit = limit;
    line.worst = worst;
    line.unit = "mV";
    line.where = where;
    line.status = status;
    line.line = 3;
    return line;
}

RowValue value(const std::string& corner, int sample, const std::string& text) {
    RowValue result;
    result.row = "residual";
    result.corner = corner;
    result.sample = sample;
    result.text = text;
    result.value = std::stod(text);
    result.unit = "mV";
    result.line = 2;
    return result;
}

}  // namespace

TEST(datasheet_figures_rounded_on_their_decimal_text) {
    CHECK(format_figure("5.425") == "5.43");
    CHECK(format_figure("6.125") == "6.13");
    CHECK(format_figure("4.965") == "4.97");
    CHECK(format_figure("0.330942") == "0.331");
    CHECK(format_figure("19.9546") == "20.0");
    CHECK(format_figure("40.04") == "40.0");
    CHECK(format_figure("9.996") == "10.0");
    CHECK(format_figure("99.96") == "100");
    CHECK(format_figure("0.5") == "0.5");
    CHECK(format_figure("0.26") == "0.26");
    CHECK(format_figure("0.004") == "0.004");
    CHECK(format_figure("-2.345") == "-2.35");
    CHECK(format_figure("1234.5") == "1235");
    CHECK(format_figure("12345.6") == "12,346");
    CHECK(format_figure("127.0") == "127");
    CHECK(format_figure("0.0") == "0");
    CHECK(format_figure("1000000.0") == "1,000,000");
    CHECK(format_figure("1e+06") == "1,000,000");
    CHECK(format_figure("2.5e-3") == "0.0025");
    CHECK_THROWS(format_figure(""));
    CHECK_THROWS(format_figure("4.2 mV"));
    CHECK_THROWS(format_figure("nan"));
}

TEST(datasheet_two_rows_cell_by_cell) {
    Scratch scratch;
    std::string sheet = scratch.copy("datasheet_sheet.md");
    std::string before = read_text(sheet);
    update("datasheet_values.csv", "datasheet_table.md", sheet);
    std::string after = read_text(sheet);

    // Outside the markers nothing moves
    std::string begin = std::string(rows_begin_marker) + "\n";
    size_t old_begin = before.find(begin) + begin.size(), new_begin = after.find(begin) + begin.size();
    CHECK(after.substr(0, new_begin) == before.substr(0, old_begin));
    size_t old_end = before.find(rows_end_marker), new_end = after.find(rows_end_marker);
    CHECK(after.substr(new_end) == before.substr(old_end));
    CHECK(!contains(after, "stale"));

    std::vector<std::string> block = lines_of(after.substr(new_begin, new_end - new_begin));
    CHECK(block.size() == 9);
    CHECK(block[0].empty());
    CHECK(cells_of(block[1]) ==
          (std::vector<std::string>{"Row", "Limit", "typical", "slow", "fast", "From", "Status"}));
    CHECK(cells_of(block[2]).size() == 7);
    CHECK(cells_of(block[3]) == (std::vector<std::string>{"worst vertical eye # at the slicer inputs (`eye`)",
                                                          "≥ 40 mV", "63.3", "47.5", "52", "extracted afe", "met"}));
    CHECK(cells_of(block[4]) ==
          (std::vector<std::string>{"largest slicer offset after trim (`offset`)", "≤ 10 mV",
                                    "6.13, worst of 3 samples (sample 2)", "", "", "extracted afe", "met"}));
    CHECK(block[5].empty());
    CHECK(contains(block[6], "test run of the cases"));
    CHECK(block[7].empty());
    CHECK(block[8].empty());

    // A second pass over its own output gives the same file
    update("datasheet_values.csv", "datasheet_table.md", sheet);
    CHECK(read_text(sheet) == after);
}

TEST(datasheet_worst_sample_in_either_order) {
    Lock lock = small_lock(true);
    std::vector<RowValue> rising = {value("typical", 1, "2.5"), value("typical", 2, "4.25")};
    std::vector<RowValue> falling = {value("typical", 1, "4.25"), value("typical", 2, "2.5")};

    auto rows = sheet_rows(lock, {table_line("at most 10", "4.25", "typical sample 2", "met")}, rising);
    CHECK(rows.at(0).cells.at(0) == "4.25, worst of 2 samples (sample 2)");
    rows = sheet_rows(lock, {table_line("at most 10", "4.25", "typical sample 1", "met")}, falling);
    CHECK(rows.at(0).cells.at(0) == "4.25, worst of 2 samples (sample 1)");

    // Under a lower bound the smallest sample is the worst
    rows = sheet_rows(lock, {table_line("at least 1", "2.5", "typical sample 1", "met")}, rising);
    CHECK(rows.at(0).cells.at(0) == "2.5, worst of 2 samples (sample 1)");
    CHECK(rows.at(0).limit == "≥ 1 mV");
    rows = sheet_rows(lock, {table_line("at least 1", "2.5", "typical sample 2", "met")}, falling);
    CHECK(rows.at(0).cells.at(0) == "2.5, worst of 2 samples (sample 2)");

    // The sign-off's worst must be ours
    CHECK(contains(error_of([&] {
                       sheet_rows(lock, {table_line("at most 10", "2.5", "typical sample 1", "met")}, rising);
                   }),
                   "where values.csv gives 4.25"));
}

TEST(datasheet_statuses_and_unmeasured_corners) {
    Lock lock = small_lock(false);
    std::vector<RowValue> typical_only = {value("typical", 0, "3.5")};

    auto rows = sheet_rows(lock, {table_line("at most 10", "3.5", "typical", "met on the schematic")}, typical_only);
    CHECK(rows.at(0).cells == (std::vector<std::string>{"3.5", "not measured"}));
    CHECK(rows.at(0).status == "met");
    CHECK(rows.at(0).source == "extracted afe");

    rows = sheet_rows(lock, {table_line("at most 1", "3.5", "typical", "missed on the extracted netlist")}, typical_only);
    CHECK(rows.at(0).status == "missed");

    rows = sheet_rows(lock, {table_line("at most 10", "", "", "not measured")}, {});
    CHECK(rows.at(0).cells == (std::vector<std::string>{"not measured", "not measured"}));
    CHECK(rows.at(0).status == "not measured");

    lock.rows[0].stretch = true;
    lock.rows[0].bench = "model";
    rows = sheet_rows(lock, {table_line("at most 1", "3.5", "typical", "missed on the schematic (stretch)")}, typical_only);
    CHECK(rows.at(0).status == "printed, missed");
    CHECK(rows.at(0).source == "model");
    CHECK_THROWS(sheet_rows(lock, {table_line("at most 1", "3.5", "typical", "missed on the schematic")}, typical_only));

    lock.rows[0].stretch = false;
    lock.rows[0].corners = {"typical"};
    lock.rows[0].bench = "flow";
    rows = sheet_rows(lock, {table_line("at least 0", "", "", "not measured")}, {});
    CHECK(rows.at(0).cells == (std::vector<std::string>{"not measured", ""}));
    CHECK(rows.at(0).source == "routed logic");

    CHECK_THROWS(sheet_rows(lock, {table_line("at most 10", "3.5", "typical", "passed")}, typical_only));
    CHECK_THROWS(sheet_rows(lock, {table_line("below 10", "3.5", "typical", "met")}, typical_only));
    CHECK_THROWS(sheet_rows(lock, {table_line("at most 10", "3.5", "slow", "met")}, {value("slow", 0, "3.5")}));
}

TEST(datasheet_missing_marker_fails_and_leaves_the_file) {
    Scratch scratch;
    std::string sheet = scratch.copy("datasheet_sheet_no_end.md");
    std::string before = read_text(sheet);
    CHECK(contains(error_of([&] { update("datasheet_values.csv", "datasheet_table.md", sheet); }),
                   rows_end_marker));
    CHECK(read_text(sheet) == before);

    CHECK_THROWS(replace_rows("no markers here\n", "x\n", "sheet"));
    std::string twice = std::string(rows_begin_marker) + "\n" + rows_end_marker + "\n" + rows_end_marker + "\n";
    CHECK_THROWS(replace_rows(twice, "x\n", "sheet"));
    std::string backwards = std::string(rows_end_marker) + "\n" + rows_begin_marker + "\n";
    CHECK_THROWS(replace_rows(backwards, "x\n", "sheet"));
}

TEST(datasheet_garbled_lines_fail) {
    Scratch scratch;
    std::string sheet = scratch.copy("datasheet_sheet.md");
    std::string before = read_text(sheet);

    CHECK(contains(error_of([&] { update("datasheet_values_garbled.csv", "datasheet_table.md", sheet); }),
                   "datasheet_values_garbled.csv:3"));
    CHECK(contains(error_of([&] { update("datasheet_values.csv", "datasheet_table_garbled.md", sheet); }),
                   "datasheet_table_garbled.md:4"));
    CHECK(contains(error_of([&] { update("datasheet_values_no_offset.csv", "datasheet_table.md", sheet); }),
                   "no values"));
    CHECK(read_text(sheet) == before);
}

TEST(datasheet_missing_file_fails) {
    Scratch scratch;
    std::string sheet = scratch.copy("datasheet_sheet.md");
    CHECK(contains(error_of([&] { update("datasheet_absent.csv", "datasheet_table.md", sheet); }),
                   "cannot open"));
    CHECK(contains(error_of([&] { update("datasheet_values.csv", "datasheet_absent.md", sheet); }),
                   "cannot open"));
    CHECK(contains(error_of([&] {
                       update_datasheet(case_file("datasheet_values.csv"), case_file("datasheet_table.md"),
                                        case_file("datasheet_absent.toml"), "run", sheet);
                   }),
                   "cannot open"));
    CHECK(contains(error_of([&] { update("datasheet_values.csv", "datasheet_table.md", scratch.path + "/absent.md"); }),
                   "cannot open"));
}
