// The Icarus reset test, run from the project root, and its figure
#pragma once
#include <filesystem>
#include <string>

namespace jaspra::logicbench {

struct ResetFigure {
    int checks = 0;
    int unknown_outputs = 0;
};

// Reads reset_checks and reset_unknown_outputs from the test's log. Each must
// appear exactly once as a whole non-negative number, and at least one check
// must have run; anything else throws.
ResetFigure parse_reset_log(const std::string& text);

// Compiles rtl/*.sv with tests/rtl/reset_test.sv in Icarus, runs it and reads
// its log, all in folder. Throws when a step fails or the log is unreadable.
ResetFigure run_reset_test(const std::filesystem::path& folder);

}  // namespace jaspra::logicbench
