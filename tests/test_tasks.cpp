// Known answers for waiting on tasks
#include <atomic>
#include <chrono>
#include <future>
#include <stdexcept>
#include <string>
#include <thread>
#include <vector>

#include "check.hpp"
#include "tasks.hpp"

using namespace jaspra;

TEST(tasks_wait_for_all_and_rethrow_the_first_in_order) {
    // the first task fails last and the third finishes after both failures
    std::atomic<int> finished{0};
    std::vector<std::future<void>> tasks;
    tasks.push_back(std::async(std::launch::async, [&] {
        std::this_thread::sleep_for(std::chrono::milliseconds(20));
        ++finished;
        throw std::runtime_error("first");
    }));
    tasks.push_back(std::async(std::launch::async, [&] {
        ++finished;
        throw std::runtime_error("second");
    }));
    tasks.push_back(std::async(std::launch::async, [&] {
        std::this_thread::sleep_for(std::chrono::milliseconds(60));
        ++finished;
    }));
    std::string error;
    try {
        wait_for_all(tasks);
    } catch (const std::exception& failure) {
        error = failure.what();
    }
    CHECK(error == "first");
    CHECK(finished == 3);

    // without a failure nothing is thrown, and an empty list is fine
    std::vector<std::future<void>> good;
    for (int i = 0; i < 3; ++i) good.push_back(std::async(std::launch::async, [&] { ++finished; }));
    wait_for_all(good);
    CHECK(finished == 6);
    std::vector<std::future<void>> none;
    wait_for_all(none);
}
