// Waiting on threads of work
#pragma once
#include <exception>
#include <future>
#include <vector>

namespace jaspra {

// Waits for every task, then rethrows the first failure in list order
inline void wait_for_all(std::vector<std::future<void>>& tasks) {
    std::exception_ptr failure;
    for (auto& task : tasks) {
        try {
            task.get();
        } catch (...) {
            if (!failure) failure = std::current_exception();
        }
    }
    if (failure) std::rethrow_exception(failure);
}

}  // namespace jaspra
