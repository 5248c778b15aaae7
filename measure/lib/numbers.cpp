#include "numbers.hpp"

#include <cerrno>
#include <climits>
#include <cmath>
#include <cstdlib>
#include <stdexcept>

namespace jaspra {

double finite_number(const std::string& text, const std::string& where) {
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw std::runtime_error(where + ": '" + text + "' is not a finite number");
    return value;
}

int whole_number(const std::string& text, const std::string& where) {
    errno = 0;
    char* end = nullptr;
    long value = std::strtol(text.c_str(), &end, 10);
    if (text.empty() || *end != '\0' || errno == ERANGE || value < INT_MIN || value > INT_MAX)
        throw std::runtime_error(where + ": '" + text + "' is not an integer");
    return static_cast<int>(value);
}

}  // namespace jaspra
