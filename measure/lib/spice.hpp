// Running ngspice in batch mode and reading figures from its log
#pragma once
#include <map>
#include <string>

namespace jaspra {

// Runs "ngspice -b deck > log_name 2>&1" inside dir. A relative deck_path is
// taken from the caller's working directory. Throws on a non-zero exit or on
// any error line in the log.
void run_ngspice(const std::string& deck_path, const std::string& dir, const std::string& log_name);

std::string read_text(const std::string& path);

// First line holding Error, error:, could not find a valid modelname,
// singular matrix, Timestep too small, iteration limit reached or
// redefinition of .subckt; empty if none
std::string first_error_line(const std::string& log_text);

// True if a line of netlist opens a subcircuit of that name (any case)
bool defines_subcircuit(const std::string& netlist, const std::string& name);

// Lines "name = number ..." from echo, print and meas. A line whose name is
// one token of letters, digits and _.()[]# must carry a finite number as the
// first word after '=', and a name may appear once.
std::map<std::string, double> read_figures(const std::string& log_path);
std::map<std::string, double> parse_figures(const std::string& log_text, const std::string& where);

double figure(const std::map<std::string, double>& figures, const std::string& name);

}  // namespace jaspra
