// The datasheet's table of specification rows, filled from one sign-off run
#pragma once
#include <string>
#include <vector>

namespace jaspra {

// Lines that bound the generated table inside the datasheet
extern const char* const rows_begin_marker;
extern const char* const rows_end_marker;

struct LockedCorner {
    std::string name;
    std::string process;
};

// One [[spec]] of the locked limits, with what the datasheet needs of it
struct LockedRow {
    std::string name;
    std::string bench;  // the part of figure before the dot
    std::string about;
    bool stretch = false;
    int samples = 0;
    std::vector<std::string> corners;  // as listed; empty when the row runs at every corner
};

struct Lock {
    std::vector<LockedCorner> corners;
    std::vector<LockedRow> rows;
};

// One line of the sign-off's spec/table.md
struct TableLine {
    std::string about;
    std::string limit;
    std::string worst;
    std::string unit;
    std::string where;
    std::string status;
    int line = 0;
};

// One line of the sign-off's spec/values.csv; sample is 0 without mismatch
struct RowValue {
    std::string row;
    std::string corner;
    int sample = 0;
    std::string text;
    double value = 0;
    std::string unit;
    int line = 0;
};

struct SheetRow {
    std::string name;
    std::string about;
    std::string limit;
    std::vector<std::string> cells;  // one a corner of the lock, in its order
    std::string source;
    std::string status;
    bool stretch = false;
};

// Corners and [[spec]] rows of a limits file; throws on a line it cannot read
Lock read_lock(const std::string& path);

std::vector<TableLine> read_spec_table(const std::string& path);
std::vector<RowValue> read_spec_values(const std::string& path);

// Joins the three in the lock's order. Throws when the table and the values
// disagree, or when a row that the table does not call 'not measured' has no value.
std::vector<SheetRow> sheet_rows(const Lock& lock, const std::vector<TableLine>& table,
                                 const std::vector<RowValue>& values);

// The Markdown table and the line under it that names the run
std::string sheet_table(const Lock& lock, const std::vector<SheetRow>& rows, const std::string& run_name);

// document with everything between the two marker lines replaced by block;
// throws when a marker is missing or repeated
std::string replace_rows(const std::string& document, const std::string& block, const std::string& path);

// A figure as the datasheet prints it: integers whole (thousands grouped from
// 10,000), other values to three significant digits, rounded half up on the
// decimal text and never longer than the text
std::string format_figure(const std::string& text);

// Reads the run's values and table, and rewrites the rows of the datasheet in place
void update_datasheet(const std::string& values_path, const std::string& table_path,
                      const std::string& limits_path, const std::string& run_name,
                      const std::string& datasheet_path);

}  // namespace jaspra
