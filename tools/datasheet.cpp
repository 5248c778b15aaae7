// Fills the specification rows of the datasheet from one sign-off run
#include <cstdio>
#include <exception>
#include <string>
#include <vector>

#include "datasheet.hpp"

namespace {

const char* usage =
    "usage: datasheet RUN_FOLDER RUN_NAME DATASHEET [--limits FILE]\n"
    "  RUN_FOLDER  folder of one 'signoff run signoff/jaspra.toml', e.g. build/signoff/jaspra\n"
    "  RUN_NAME    the run as the line under the table names it\n"
    "  DATASHEET   Markdown file whose rows between the marker lines are rewritten\n"
    "  --limits    the locked limits (default signoff/jaspra.limits.toml, from the project root)\n";

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> positional;
    std::string limits = "signoff/jaspra.limits.toml";
    for (int i = 1; i < argc; ++i) {
        std::string argument = argv[i];
        if (argument == "--limits" && i + 1 < argc) {
            limits = argv[++i];
        } else if (argument.compare(0, 2, "--") == 0) {
            std::fprintf(stderr, "datasheet: unknown option %s\n%s", argument.c_str(), usage);
            return 2;
        } else {
            positional.push_back(argument);
        }
    }
    if (positional.size() != 3) {
        std::fputs(usage, stderr);
        return 2;
    }

    const std::string& folder = positional[0];
    try {
        jaspra::update_datasheet(folder + "/spec/values.csv", folder + "/spec/table.md", limits, positional[1],
                                 positional[2]);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "datasheet: %s\n", error.what());
        return 1;
    }
    std::printf("datasheet: rows of %s rewritten from %s\n", positional[2].c_str(), folder.c_str());
    return 0;
}
