// Known answers for the CPU-time readers
#include <cstdlib>
#include <thread>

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

TEST(cpu_time_run_command_gives_its_own_exit_code_and_time) {
    double busy = -1, idle = -1;
    CHECK(run_command("i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done", &busy) == 0);
    CHECK(busy > 0.02 && busy < 5);
    CHECK(run_command("exit 3", &idle) == 3);
    CHECK(idle >= 0 && idle < 0.05);
    CHECK(run_command("kill -9 $$") == -1);
}

// A command that sleeps beside one that works keeps its own near-zero time
TEST(cpu_time_run_command_keeps_threads_apart) {
    double busy = -1, sleeping = -1;
    std::thread worker([&] { run_command("i=0; while [ $i -lt 300000 ]; do i=$((i+1)); done", &busy); });
    std::thread sleeper([&] { run_command("sleep 0.3", &sleeping); });
    worker.join();
    sleeper.join();
    CHECK(busy > 0.05 && busy < 5);
    CHECK(sleeping >= 0 && sleeping < 0.02);
}
