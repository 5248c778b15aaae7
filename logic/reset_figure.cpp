#include "reset_figure.hpp"

#include <algorithm>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace jaspra::logicbench {

namespace {

namespace fs = std::filesystem;

std::string trim(const std::string& text) {
    auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

int whole_number(const std::string& name, const std::string& value) {
    if (value.empty() || value.size() > 6 || !std::all_of(value.begin(), value.end(), ::isdigit))
        throw std::runtime_error("reset test: " + name + " reads '" + value + "', not a whole number");
    return std::stoi(value);
}

std::string quoted(const fs::path& path) { return "'" + path.string() + "'"; }

void run(const std::string& command, const std::string& step) {
    int status = std::system(command.c_str());
    if (status != 0) throw std::runtime_error("reset test: " + step + " failed (" + command + ")");
}

}  // namespace

ResetFigure parse_reset_log(const std::string& text) {
    ResetFigure figure;
    int checks_seen = 0, unknown_seen = 0;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        auto equals = line.find('=');
        if (equals == std::string::npos) continue;
        std::string name = trim(line.substr(0, equals));
        std::string value = trim(line.substr(equals + 1));
        if (name == "reset_checks") {
            figure.checks = whole_number(name, value);
            ++checks_seen;
        } else if (name == "reset_unknown_outputs") {
            figure.unknown_outputs = whole_number(name, value);
            ++unknown_seen;
        }
    }
    if (checks_seen != 1 || unknown_seen != 1)
        throw std::runtime_error("reset test: the log holds " + std::to_string(checks_seen) + " reset_checks and " +
                                 std::to_string(unknown_seen) + " reset_unknown_outputs lines, not one each");
    if (figure.checks == 0) throw std::runtime_error("reset test: no check ran");
    return figure;
}

ResetFigure run_reset_test(const fs::path& folder) {
    std::vector<fs::path> sources;
    const fs::path package = "rtl/rx_logic_pkg.sv";
    if (!fs::exists(package)) throw std::runtime_error("reset test: rtl/ not found from " + fs::current_path().string());
    for (const auto& entry : fs::directory_iterator("rtl"))
        if (entry.path().extension() == ".sv" && entry.path() != package) sources.push_back(entry.path());
    std::sort(sources.begin(), sources.end());
    sources.insert(sources.begin(), package);
    sources.push_back("tests/rtl/reset_test.sv");
    if (!fs::exists(sources.back())) throw std::runtime_error("reset test: tests/rtl/reset_test.sv not found");

    fs::create_directories(folder);
    const fs::path program = folder / "reset_test.vvp";
    const fs::path log = folder / "reset_test.log";
    fs::remove(program);
    fs::remove(log);

    std::string compile = "iverilog -g2012 -o " + quoted(program);
    for (const auto& source : sources) compile += " " + quoted(source);
    run(compile + " > " + quoted(folder / "reset_iverilog.log") + " 2>&1", "iverilog");
    run("vvp -n " + quoted(program) + " > " + quoted(log) + " 2>&1", "vvp");

    std::ifstream file(log);
    if (!file) throw std::runtime_error("reset test: no log at " + log.string());
    std::stringstream text;
    text << file.rdbuf();
    return parse_reset_log(text.str());
}

}  // namespace jaspra::logicbench
