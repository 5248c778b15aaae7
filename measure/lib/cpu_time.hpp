// CPU time of this process and of the simulations it has waited for
#pragma once
#include <string>

namespace jaspra {

double own_cpu_seconds();    // user and system time of this process
double child_cpu_seconds();  // the same, summed over every child that has been waited for

// Runs command under /bin/sh and returns its exit code, or -1 if it did not
// exit normally. cpu_seconds receives the user and system time of that
// command alone, so that runs on several threads keep their own figures.
int run_command(const std::string& command, double* cpu_seconds = nullptr);

}  // namespace jaspra
