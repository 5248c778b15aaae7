// Known answers for the CPU-time readers
#include <cstdlib>

#include "check.hpp"
#include "cpu_time.hpp"

using namespace jaspra;

TEST(cpu_time_own_counts_work_here) {
    double before = own_cpu_seconds(), children = child_cpu_seconds();
    volatile double sum = 0;
    while (own_cpu_seconds() - before < 0.05)
        for (int i = 0; i < 100000; ++i) sum = sum + i * 1e-9;
    double spent = own_cpu_seconds() - before;
    CHECK(spent >= 0.05 && spent < 0.5);
    CHECK(child_cpu_seconds() - children < 0.01);
}

TEST(cpu_time_children_count_a_waited_child) {
    double before = child_cpu_seconds(), own = own_cpu_seconds();
    // about 0.2 CPU-seconds of shell arithmetic in a child
    int status = std::system("i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done");
    CHECK(status == 0);
    double spent = child_cpu_seconds() - before;
    CHECK(spent > 0.02 && spent < 5);
    CHECK(own_cpu_seconds() - own < 0.05);
}
