#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <utility>
#include <vector>

#include "check.hpp"

namespace fs = std::filesystem;

namespace {

const char* program = "build/bin/flowreport";

struct Scratch {
    std::string path;
    Scratch() {
        std::string pattern = (fs::temp_directory_path() / "jaspra_flow_XXXXXX").string();
        if (!mkdtemp(pattern.data())) throw std::runtime_error("cannot make a scratch folder");
        path = pattern;
    }
    ~Scratch() { fs::remove_all(path); }
};

struct Run {
    int status = -1;
    std::map<std::string, std::string> figures;
    std::string error;
};

std::string text_of(const std::string& path) {
    std::ifstream file(path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

// The base reports with some files replaced by cases (NAME -> tests/cases/CASE) or
// removed (NAME -> ""); the program reads reports and logs from the one folder
Run run_flowreport(const std::vector<std::pair<std::string, std::string>>& changes = {}) {
    CHECK(fs::exists(program));
    Scratch scratch;
    for (const auto& entry : fs::directory_iterator("tests/cases/flow_base"))
        fs::copy_file(entry.path(), fs::path(scratch.path) / entry.path().filename());
    for (const auto& change : changes) {
        fs::path target = fs::path(scratch.path) / change.first;
        fs::remove(target);
        if (!change.second.empty()) fs::copy_file("tests/cases/" + change.second, target);
    }

    std::string out = scratch.path + "/out.txt", err = scratch.path + "/err.txt";
    std::string command = std::string(program) + " " + scratch.path + " " + scratch.path + " > " + out + " 2> " + err;
    int status = std::system(command.c_str());

    Run run;
    run.status = status != -1 && WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    run.error = text_of(err);
    std::istringstream lines(text_of(out));
    for (std::string line; std::getline(lines, line);) {
        std::string::size_type at = line.find(" = ");
        if (at != std::string::npos) run.figures[line.substr(0, at)] = line.substr(at + 3);
    }
    return run;
}

double figure(const Run& run, const std::string& name) {
    auto found = run.figures.find(name);
    if (found == run.figures.end()) check::fail(__FILE__, __LINE__, "no figure " + name);
    return std::stod(found->second);
}

bool fails_with(const Run& run, const std::string& part) {
    return run.status == 1 && run.figures.empty() && run.error.find(part) != std::string::npos;
}

}  // namespace

TEST(flowreport_worst_corner_and_figures) {
    Run run = run_flowreport();
    CHECK(run.status == 0);
    CHECK_NEAR(figure(run, "setup_slack_ns"), 0.2140, 1e-9);
    CHECK_NEAR(figure(run, "hold_slack_ns"), 0.0870, 1e-9);
    CHECK(figure(run, "route_violations") == 0);
    CHECK_NEAR(figure(run, "setup_slack_fast_ns"), 1.8720, 1e-9);
    CHECK_NEAR(figure(run, "hold_slack_slow_ns"), 0.3310, 1e-9);
    CHECK(figure(run, "cell_count") == 14873);
    CHECK(figure(run, "cell_area_um2") == 112950);
    CHECK(figure(run, "core_area_um2") == 195803);
}

// Setup's worst corner is listed first in the base and hold's second; here the other way
TEST(flowreport_worst_corner_in_either_order) {
    Run run = run_flowreport({{"6_finish_corners.rpt", "flow_reversed_6_finish_corners.rpt"}});
    CHECK(run.status == 0);
    CHECK_NEAR(figure(run, "setup_slack_ns"), 0.2140, 1e-9);
    CHECK_NEAR(figure(run, "hold_slack_ns"), 0.0870, 1e-9);
}

// The router runs again after an antenna repair, and its last run counts
TEST(flowreport_negative_slack_and_violations) {
    Run run = run_flowreport({{"6_finish_corners.rpt", "flow_negative_6_finish_corners.rpt"},
                              {"6_finish.rpt", "flow_negative_6_finish.rpt"},
                              {"5_2_route.log", "flow_violations_5_2_route.log"}});
    CHECK(run.status == 0);
    CHECK_NEAR(figure(run, "setup_slack_ns"), -0.4520, 1e-9);
    CHECK_NEAR(figure(run, "hold_slack_ns"), -0.0310, 1e-9);
    CHECK(figure(run, "route_violations") == 12);
}

TEST(flowreport_missing_or_garbled_slack_fails) {
    CHECK(fails_with(run_flowreport({{"6_finish_corners.rpt", "flow_missing_hold_6_finish_corners.rpt"}}),
                     "no hold slack for corner fast"));
    CHECK(fails_with(run_flowreport({{"6_finish_corners.rpt", "flow_twice_6_finish_corners.rpt"}}), "twice"));
    CHECK(fails_with(run_flowreport({{"6_finish_corners.rpt", "flow_garbled_6_finish_corners.rpt"}}),
                     "'0.21.40' is not a finite number"));
    CHECK(fails_with(run_flowreport({{"6_finish_corners.rpt", "flow_nan_6_finish_corners.rpt"}}), "'nan'"));
    CHECK(fails_with(run_flowreport({{"6_finish_corners.rpt", "flow_unconstrained_6_finish_corners.rpt"}}),
                     "no constrained path"));
}

TEST(flowreport_final_report_checked) {
    CHECK(fails_with(run_flowreport({{"6_finish.rpt", "flow_no_worst_slack_6_finish.rpt"}}),
                     "section 'finish report_worst_slack' found 0 times"));
    CHECK(fails_with(run_flowreport({{"6_finish.rpt", "flow_disagrees_6_finish.rpt"}}), "disagrees"));
}

TEST(flowreport_route_log_checked) {
    CHECK(fails_with(run_flowreport({{"5_2_route.log", "flow_unfinished_5_2_route.log"}}), "did not complete"));
    CHECK(fails_with(run_flowreport({{"6_report.json", "flow_garbled_6_report.json"}}), "finish__design__core__area"));
}

TEST(flowreport_missing_file_fails) {
    CHECK(fails_with(run_flowreport({{"5_2_route.log", ""}}), "5_2_route.log: cannot be read"));
    CHECK(fails_with(run_flowreport({{"6_finish_corners.rpt", ""}}), "6_finish_corners.rpt: cannot be read"));
    CHECK(fails_with(run_flowreport({{"6_report.json", ""}}), "6_report.json: cannot be read"));
}
