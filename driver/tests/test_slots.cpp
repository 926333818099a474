#include <dirent.h>
#include <fcntl.h>
#include <unistd.h>

#include <atomic>
#include <chrono>
#include <cstdlib>
#include <functional>
#include <memory>
#include <string>
#include <thread>
#include <vector>

#include "check.hpp"
#include "slots.hpp"
#include "spice.hpp"

using namespace jc;

namespace {

std::string scratch(const std::string& name) {
    const std::string folder = std::string(JC_SCRATCH_DIR) + "/" + name + "-" + std::to_string(getpid());
    std::system(("rm -rf '" + folder + "'").c_str());
    make_dirs(folder);
    return folder;
}

// waiting marks of the given priority in the folder
int marks(const std::string& folder, RunPriority priority) {
    int count = 0;
    DIR* dir = opendir((folder + "/waiting").c_str());
    if (!dir) return 0;
    while (const dirent* entry = readdir(dir))
        if (entry->d_name[0] == '0' + static_cast<int>(priority)) ++count;
    closedir(dir);
    return count;
}

void wait_for(const std::function<bool()>& done) {
    for (int i = 0; i < 500 && !done(); ++i) std::this_thread::sleep_for(std::chrono::milliseconds(10));
}

}  // namespace

JC_TEST(slot_goes_to_the_higher_priority) {
    // One slot, held. A short run has waited a second, so it polls at its slowest, when the word
    // step's run starts waiting just before the slot is freed; that run would poll first, and must
    // still leave the slot to the short one.
    const std::string folder = scratch("slots_priority");
    std::atomic<int> order{0};
    int word_turn = 0, short_turn = 0;
    auto holder = std::make_unique<MachineSlot>(folder, 1, RunPriority::longest);
    std::thread short_run([&] {
        const MachineSlot slot(folder, 1, RunPriority::short_run);
        short_turn = ++order;
        std::this_thread::sleep_for(std::chrono::milliseconds(50));
    });
    wait_for([&] { return marks(folder, RunPriority::short_run) == 1; });
    std::this_thread::sleep_for(std::chrono::seconds(1));
    std::thread word_step([&] {
        const MachineSlot slot(folder, 1, RunPriority::word_step);
        word_turn = ++order;
    });
    wait_for([&] { return marks(folder, RunPriority::word_step) == 1; });
    holder.reset();
    word_step.join();
    short_run.join();
    CHECK(short_turn == 1);
    CHECK(word_turn == 2);
    CHECK(marks(folder, RunPriority::word_step) + marks(folder, RunPriority::short_run) == 0);
}

JC_TEST(slot_ignores_a_dead_mark) {
    // a short run's mark that no process holds, as one that died leaves it, must not hold up another run
    const std::string folder = scratch("slots_dead_mark");
    make_dirs(folder + "/waiting");
    const int file = open((folder + "/waiting/2-1-0").c_str(), O_RDWR | O_CREAT, 0644);
    CHECK(file >= 0);
    close(file);
    const auto start = std::chrono::steady_clock::now();
    { const MachineSlot slot(folder, 1, RunPriority::word_step); }
    CHECK(std::chrono::steady_clock::now() - start < std::chrono::seconds(2));
    CHECK(marks(folder, RunPriority::short_run) == 0);
}

JC_TEST(slot_count_must_be_positive) {
    const std::string folder = scratch("slots_none");
    CHECK_THROWS(MachineSlot(folder, 0, RunPriority::longest), "at least one slot");
}
