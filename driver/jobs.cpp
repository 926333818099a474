#include "jobs.hpp"

#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <cstdlib>
#include <exception>
#include <mutex>
#include <stdexcept>
#include <string>
#include <thread>

namespace jc {

int job_slots() {
    if (const char* text = std::getenv("JC_JOBS")) {
        char* end = nullptr;
        const long slots = std::strtol(text, &end, 10);
        if (!*text || *end || slots < 1 || slots > 64)
            throw std::runtime_error(std::string("JC_JOBS must be a count from 1 to 64, not '") + text + "'");
        return static_cast<int>(slots);
    }
    const long cores = sysconf(_SC_NPROCESSORS_ONLN);
    return static_cast<int>(std::clamp(cores, 1L, 4L));
}

void run_jobs(const std::vector<std::function<void()>>& tasks, int slots) {
    if (slots < 1) throw std::runtime_error("a job pool needs at least one slot");
    std::vector<std::string> errors(tasks.size());
    std::vector<char> failed(tasks.size(), 0);
    std::atomic<std::size_t> next{0};
    std::atomic<bool> stop{false};

    auto worker = [&] {
        for (;;) {
            const std::size_t index = next++;
            if (index >= tasks.size() || stop) return;
            try {
                tasks[index]();
            } catch (const std::exception& error) {
                errors[index] = error.what();
                failed[index] = 1;
                stop = true;
            } catch (...) {
                errors[index] = "unknown error";
                failed[index] = 1;
                stop = true;
            }
        }
    };
    const std::size_t count = std::min<std::size_t>(tasks.size(), static_cast<std::size_t>(slots));
    std::vector<std::thread> workers;
    for (std::size_t i = 0; i < count; ++i) workers.emplace_back(worker);
    for (std::thread& thread : workers) thread.join();

    std::string message;
    for (std::size_t i = 0; i < tasks.size(); ++i)
        if (failed[i]) message += (message.empty() ? "" : "; ") + std::string("task ") + std::to_string(i) + ": " + errors[i];
    if (!message.empty()) throw std::runtime_error(message);
}

}  // namespace jc
