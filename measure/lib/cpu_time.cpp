#include "cpu_time.hpp"

#include <sys/resource.h>

namespace jaspra {

namespace {

double seconds_of(int who) {
    rusage usage{};
    getrusage(who, &usage);
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

}  // namespace

double own_cpu_seconds() { return seconds_of(RUSAGE_SELF); }

double child_cpu_seconds() { return seconds_of(RUSAGE_CHILDREN); }

}  // namespace jaspra
