#include "spice.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <sys/wait.h>

namespace jaspra {

namespace {

std::string shell_quote(const std::string& text) {
    std::string quoted = "'";
    for (char c : text) quoted += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return quoted + "'";
}

std::string trim(const std::string& text) {
    auto begin = text.find_first_not_of(" \t\r");
    if (begin == std::string::npos) return "";
    auto end = text.find_last_not_of(" \t\r");
    return text.substr(begin, end - begin + 1);
}

bool looks_like_figure(const std::string& name) {
    if (name.empty() || !(std::isalpha(static_cast<unsigned char>(name[0])) || name[0] == '_')) return false;
    for (char c : name)
        if (!std::isalnum(static_cast<unsigned char>(c)) && std::string("_.()[]#").find(c) == std::string::npos)
            return false;
    return true;
}

}  // namespace

std::string read_text(const std::string& path) {
    std::ifstream file(path, std::ios::binary);
    if (!file) throw std::runtime_error("cannot open " + path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

std::string first_error_line(const std::string& log_text) {
    // ngspice keeps the first of two subcircuits of one name and only warns
    static const char* patterns[] = {"Error",           "error:",
                                     "could not find a valid modelname", "singular matrix",
                                     "Timestep too small", "iteration limit reached",
                                     "redefinition of .subckt"};
    std::istringstream lines(log_text);
    for (std::string line; std::getline(lines, line);)
        for (const char* pattern : patterns)
            if (line.find(pattern) != std::string::npos) return trim(line);
    return "";
}

bool defines_subcircuit(const std::string& netlist, const std::string& name) {
    auto lower = [](std::string text) {
        for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        return text;
    };
    std::string wanted = lower(name);
    std::istringstream lines(netlist);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(lower(line));
        std::string keyword, subcircuit;
        if (words >> keyword >> subcircuit && keyword == ".subckt" && subcircuit == wanted) return true;
    }
    return false;
}

void run_ngspice(const std::string& deck_path, const std::string& dir, const std::string& log_name) {
    namespace fs = std::filesystem;
    if (!fs::is_regular_file(deck_path)) throw std::runtime_error("ngspice: no deck " + deck_path);
    if (!fs::is_directory(dir)) throw std::runtime_error("ngspice: no directory " + dir);
    if (log_name.empty()) throw std::runtime_error("ngspice: empty log name");

    std::string deck = fs::absolute(deck_path).string();
    std::string log_path = (fs::path(dir) / log_name).string();
    std::string command = "cd " + shell_quote(dir) + " && ngspice -b " + shell_quote(deck) + " > " +
                          shell_quote(log_name) + " 2>&1";

    int status = std::system(command.c_str());
    if (status == -1 || !WIFEXITED(status))
        throw std::runtime_error("ngspice: could not run " + deck);
    if (WEXITSTATUS(status) != 0)
        throw std::runtime_error("ngspice: " + deck + " exited with " + std::to_string(WEXITSTATUS(status)) +
                                 ", see " + log_path);

    std::string error = first_error_line(read_text(log_path));
    if (!error.empty()) throw std::runtime_error("ngspice: " + log_path + ": " + error);
}

std::map<std::string, double> parse_figures(const std::string& log_text, const std::string& where) {
    std::map<std::string, double> figures;
    std::istringstream lines(log_text);
    int line_number = 0;
    for (std::string line; std::getline(lines, line);) {
        ++line_number;
        auto equals = line.find('=');
        if (equals == std::string::npos) continue;
        std::string name = trim(line.substr(0, equals));
        if (!looks_like_figure(name)) continue;

        std::string at = where + ":" + std::to_string(line_number);
        std::istringstream rest(line.substr(equals + 1));
        std::string token;
        rest >> token;

        errno = 0;
        char* end = nullptr;
        double value = std::strtod(token.c_str(), &end);
        if (token.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            throw std::runtime_error(at + ": figure " + name + " has no number ('" + trim(line) + "')");
        if (!figures.emplace(name, value).second)
            throw std::runtime_error(at + ": figure " + name + " appears twice");
    }
    return figures;
}

std::map<std::string, double> read_figures(const std::string& log_path) {
    std::string text = read_text(log_path);
    if (text.find_first_not_of(" \t\r\n") == std::string::npos) throw std::runtime_error(log_path + ": empty log");
    return parse_figures(text, log_path);
}

double figure(const std::map<std::string, double>& figures, const std::string& name) {
    auto found = figures.find(name);
    if (found == figures.end()) throw std::runtime_error("no figure named " + name);
    return found->second;
}

}  // namespace jaspra
