// Minimal unit-test registry for the measurement code
#pragma once
#include <cmath>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace check {

struct Case {
    std::string name;
    std::function<void()> body;
};

inline std::vector<Case>& registry() {
    static std::vector<Case> cases;
    return cases;
}

struct Register {
    Register(const char* name, std::function<void()> body) { registry().push_back({name, std::move(body)}); }
};

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

inline void fail(const char* file, int line, const std::string& what) {
    std::ostringstream text;
    text << file << ":" << line << ": " << what;
    throw Failure(text.str());
}

}  // namespace check

#define CHECK_JOIN2(a, b) a##b
#define CHECK_JOIN(a, b) CHECK_JOIN2(a, b)

#define TEST(name)                                                            \
    static void name();                                                       \
    static check::Register CHECK_JOIN(register_, name)(#name, name);          \
    static void name()

#define CHECK(condition)                                                      \
    do {                                                                      \
        if (!(condition)) check::fail(__FILE__, __LINE__, "CHECK(" #condition ")"); \
    } while (0)

#define CHECK_NEAR(actual, expected, tolerance)                               \
    do {                                                                      \
        double a_ = (actual), e_ = (expected), t_ = (tolerance);              \
        if (!(std::fabs(a_ - e_) <= t_)) {                                    \
            std::ostringstream m_;                                            \
            m_ << #actual " = " << a_ << ", expected " << e_ << " +- " << t_; \
            check::fail(__FILE__, __LINE__, m_.str());                        \
        }                                                                     \
    } while (0)

#define CHECK_THROWS(expression)                                              \
    do {                                                                      \
        bool thrown_ = false;                                                 \
        try { (void)(expression); } catch (const std::exception&) { thrown_ = true; } \
        if (!thrown_) check::fail(__FILE__, __LINE__, "no exception from " #expression); \
    } while (0)
