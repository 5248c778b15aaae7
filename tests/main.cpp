// Runs every registered case and prints the closing count
#include <cstdio>
#include <exception>
#include <string>

#include "check.hpp"

int main(int argc, char** argv) {
    std::string only = argc > 1 ? argv[1] : "";
    int passed = 0, failed = 0;

    for (const auto& test : check::registry()) {
        if (!only.empty() && test.name.find(only) == std::string::npos) continue;
        try {
            test.body();
            ++passed;
            std::printf("pass  %s\n", test.name.c_str());
        } catch (const std::exception& error) {
            ++failed;
            std::printf("FAIL  %s: %s\n", test.name.c_str(), error.what());
        }
    }

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 && passed > 0 ? 0 : 1;
}
