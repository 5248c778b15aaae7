// Sign-off figures of the logic's OpenROAD flow, read from the flow's own reports
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "numbers.hpp"

namespace {

const char* usage = "usage: flowreport REPORTS_DIR LOGS_DIR\n";

const std::vector<std::string> corners = {"slow", "fast"};

// The final report prints slack with two decimals
constexpr double report_rounding_ns = 0.006;

// OpenSTA gives a huge slack where a corner has no constrained path
constexpr double largest_slack_ns = 1000.0;

std::string read_file(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot be read");
    std::ostringstream text;
    text << file.rdbuf();
    if (text.str().empty()) throw std::runtime_error(path + ": is empty");
    return text.str();
}

std::vector<std::string> lines_of(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        lines.push_back(line);
    }
    return lines;
}

std::vector<std::string> words_of(const std::string& line) {
    std::vector<std::string> words;
    std::istringstream stream(line);
    for (std::string word; stream >> word;) words.push_back(word);
    return words;
}

bool starts_with(const std::string& text, const std::string& start) {
    return text.compare(0, start.size(), start) == 0;
}

double slack_value(const std::string& text, const std::string& where) {
    double value = jaspra::finite_number(text, where);
    if (std::fabs(value) >= largest_slack_ns) throw std::runtime_error(where + ": no constrained path (" + text + ")");
    return value;
}

// Per-corner slack, written by flow/corner_slack.tcl in the final report's session,
// one "CORNER setup|hold SLACK" line each. The stock reports hold only the worst corner.
struct CornerSlack {
    std::map<std::string, double> setup, hold;
};

CornerSlack read_corner_slack(const std::string& path) {
    CornerSlack slack;
    int number = 0;
    for (const std::string& line : lines_of(read_file(path))) {
        ++number;
        std::vector<std::string> words = words_of(line);
        if (words.empty()) continue;
        std::string where = path + ":" + std::to_string(number);
        if (words.size() != 3) throw std::runtime_error(where + ": expected 'CORNER setup|hold SLACK', got '" + line + "'");
        if (std::find(corners.begin(), corners.end(), words[0]) == corners.end())
            throw std::runtime_error(where + ": unknown corner '" + words[0] + "'");
        std::map<std::string, double>* table = words[1] == "setup" ? &slack.setup
                                               : words[1] == "hold" ? &slack.hold
                                                                    : nullptr;
        if (!table) throw std::runtime_error(where + ": unknown check '" + words[1] + "'");
        if (table->count(words[0])) throw std::runtime_error(where + ": " + words[0] + " " + words[1] + " given twice");
        (*table)[words[0]] = slack_value(words[2], where);
    }
    for (const std::string& corner : corners) {
        if (!slack.setup.count(corner)) throw std::runtime_error(path + ": no setup slack for corner " + corner);
        if (!slack.hold.count(corner)) throw std::runtime_error(path + ": no hold slack for corner " + corner);
    }
    return slack;
}

double worst_of(const std::map<std::string, double>& table) {
    double worst = INFINITY;
    for (const auto& entry : table) worst = std::min(worst, entry.second);
    return worst;
}

// Body of one section of 6_finish.rpt: the title line, a rule of dashes, then lines up
// to the next rule of equals signs
std::vector<std::string> section(const std::vector<std::string>& lines, const std::string& title,
                                 const std::string& path) {
    std::vector<std::string> body;
    int found = 0;
    for (size_t i = 0; i < lines.size(); ++i) {
        if (lines[i] != title) continue;
        ++found;
        if (i + 1 >= lines.size() || !starts_with(lines[i + 1], "-----"))
            throw std::runtime_error(path + ": section '" + title + "' has no rule under its title");
        for (size_t j = i + 2; j < lines.size() && !starts_with(lines[j], "====="); ++j) body.push_back(lines[j]);
    }
    if (found != 1) throw std::runtime_error(path + ": section '" + title + "' found " + std::to_string(found) + " times");
    return body;
}

// The stock final report's worst setup slack over every corner
double final_setup_slack(const std::vector<std::string>& lines, const std::string& path) {
    std::vector<double> values;
    for (const std::string& line : section(lines, "finish report_worst_slack", path)) {
        std::vector<std::string> words = words_of(line);
        if (words.empty()) continue;
        if (words.size() != 4 || words[0] != "worst" || words[1] != "slack" || words[2] != "max")
            throw std::runtime_error(path + ": unexpected line '" + line + "' in report_worst_slack");
        values.push_back(slack_value(words[3], path + ": worst slack max"));
    }
    if (values.size() != 1) throw std::runtime_error(path + ": report_worst_slack holds no single worst slack max");
    return values[0];
}

// The stock final report's hold paths, one for each path group; the worst of them
double final_hold_slack(const std::vector<std::string>& lines, const std::string& path) {
    double worst = INFINITY;
    for (const std::string& line : section(lines, "finish report_checks -path_delay min", path)) {
        std::vector<std::string> words = words_of(line);
        if (words.size() != 3 || words[1] != "slack" || (words[2] != "(MET)" && words[2] != "(VIOLATED)")) continue;
        worst = std::min(worst, slack_value(words[0], path + ": hold path slack"));
    }
    if (std::isinf(worst)) throw std::runtime_error(path + ": report_checks -path_delay min holds no path");
    return worst;
}

// Violations left by the detailed router: the count after its last iteration. The
// router runs again after each antenna repair, so the last run's count is the one.
int route_violations(const std::string& path) {
    std::vector<std::string> lines = lines_of(read_file(path));
    int violations = -1;
    bool complete = false;
    for (const std::string& line : lines) {
        if (line.find("[INFO DRT-0194] Start detail routing.") != std::string::npos) complete = false;
        if (line.find("[INFO DRT-0198] Complete detail routing.") != std::string::npos) complete = true;
        std::string::size_type at = line.find("Number of violations = ");
        if (at == std::string::npos) continue;
        std::string count = line.substr(at + 23);
        if (!count.empty() && count.back() == '.') count.pop_back();
        violations = jaspra::whole_number(count, path + ": number of violations");
    }
    if (violations < 0) throw std::runtime_error(path + ": no violation count from the detailed router");
    if (!complete) throw std::runtime_error(path + ": the detailed router did not complete");
    return violations;
}

// One numeric value of the flow's metrics JSON, found by its key
double metric(const std::string& text, const std::string& key, const std::string& path) {
    std::string quoted = "\"" + key + "\"";
    std::string::size_type at = text.find(quoted);
    if (at == std::string::npos) throw std::runtime_error(path + ": no metric " + key);
    if (text.find(quoted, at + 1) != std::string::npos) throw std::runtime_error(path + ": metric " + key + " given twice");
    at = text.find_first_not_of(" \t\r\n", at + quoted.size());
    if (at == std::string::npos || text[at] != ':') throw std::runtime_error(path + ": metric " + key + " has no value");
    at = text.find_first_not_of(" \t\r\n", at + 1);
    std::string::size_type end = at == std::string::npos ? at : text.find_first_of(",}\r\n", at);
    std::string value = at == std::string::npos ? "" : text.substr(at, end - at);
    while (!value.empty() && (value.back() == ' ' || value.back() == '\t')) value.pop_back();
    return jaspra::finite_number(value, path + ": metric " + key);
}

void print(const std::string& name, double value) { std::printf("%s = %.4f\n", name.c_str(), value); }

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::cerr << usage;
        return 2;
    }
    std::string reports = argv[1], logs = argv[2];

    try {
        // Slack
        CornerSlack slack = read_corner_slack(reports + "/6_finish_corners.rpt");
        double setup = worst_of(slack.setup), hold = worst_of(slack.hold);

        std::string finish_path = reports + "/6_finish.rpt";
        std::vector<std::string> finish = lines_of(read_file(finish_path));
        double final_setup = final_setup_slack(finish, finish_path);
        double final_hold = final_hold_slack(finish, finish_path);
        if (std::fabs(final_setup - setup) > report_rounding_ns || std::fabs(final_hold - hold) > report_rounding_ns) {
            std::ostringstream message;
            message << "per-corner slack (setup " << setup << ", hold " << hold << " ns) disagrees with " << finish_path
                    << " (setup " << final_setup << ", hold " << final_hold << " ns)";
            throw std::runtime_error(message.str());
        }

        // Routing
        int violations = route_violations(logs + "/5_2_route.log");

        // Size
        std::string metrics_path = logs + "/6_report.json";
        std::string metrics = read_file(metrics_path);
        double cells = metric(metrics, "finish__design__instance__count__stdcell", metrics_path);
        double cell_area = metric(metrics, "finish__design__instance__area__stdcell", metrics_path);
        double core_area = metric(metrics, "finish__design__core__area", metrics_path);

        print("setup_slack_ns", setup);
        print("hold_slack_ns", hold);
        std::printf("route_violations = %d\n", violations);
        for (const std::string& corner : corners) {
            print("setup_slack_" + corner + "_ns", slack.setup[corner]);
            print("hold_slack_" + corner + "_ns", slack.hold[corner]);
        }
        std::printf("cell_count = %.0f\n", cells);
        std::printf("cell_area_um2 = %.0f\n", cell_area);
        std::printf("core_area_um2 = %.0f\n", core_area);
    } catch (const std::exception& error) {
        std::cerr << "flowreport: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
