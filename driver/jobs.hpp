// A small pool for independent simulation runs.
#pragma once

#include <functional>
#include <vector>

namespace jc {

// JC_JOBS when it is set, otherwise min(nproc, 4).
int job_slots();

// Runs every task, at most slots at once. Once a task has thrown, tasks not yet started are left out,
// and after the running ones have ended one error is thrown that names every failed task by its index.
void run_jobs(const std::vector<std::function<void()>>& tasks, int slots);

// As run_jobs, with each task's result in the task's own place.
template <typename Result>
std::vector<Result> run_jobs_for(const std::vector<std::function<Result()>>& tasks, int slots) {
    std::vector<Result> results(tasks.size());
    std::vector<std::function<void()>> wrapped;
    wrapped.reserve(tasks.size());
    for (std::size_t i = 0; i < tasks.size(); ++i)
        wrapped.push_back([&results, &tasks, i] { results[i] = tasks[i](); });
    run_jobs(wrapped, slots);
    return results;
}

}  // namespace jc
