#include "slots.hpp"

#include <dirent.h>
#include <fcntl.h>
#include <sys/file.h>
#include <sys/stat.h>
#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <stdexcept>

#include "jobs.hpp"
#include "spice.hpp"

namespace jc {

namespace {

std::atomic<long> marks{0};

// A mark is made under a name of its own and locked before it is renamed into the folder, so that
// nobody takes a mark that is still being made for a stale one.
class WaitMark {
public:
    WaitMark(const std::string& folder, RunPriority priority) {
        const std::string name = std::to_string(static_cast<int>(priority)) + "-" + std::to_string(getpid()) + "-" +
                                 std::to_string(marks++);
        const std::string making = folder + "/." + name;
        path_ = folder + "/" + name;
        file_ = open(making.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
        if (file_ < 0) throw std::runtime_error("cannot make the waiting mark " + making);
        if (flock(file_, LOCK_EX) != 0 || rename(making.c_str(), path_.c_str()) != 0) {
            close(file_);
            throw std::runtime_error("cannot place the waiting mark " + path_);
        }
    }
    ~WaitMark() {
        unlink(path_.c_str());
        close(file_);
    }
    WaitMark(const WaitMark&) = delete;
    WaitMark& operator=(const WaitMark&) = delete;

private:
    std::string path_;
    int file_ = -1;
};

// true when a live run of a higher priority waits; marks left by runs that died are removed
bool higher_waiting(const std::string& folder, RunPriority priority) {
    DIR* dir = opendir(folder.c_str());
    if (!dir) throw std::runtime_error("cannot read the waiting folder " + folder);
    bool found = false;
    while (const dirent* entry = readdir(dir)) {
        const std::string name = entry->d_name;
        if (name.empty() || name[0] == '.' || name[0] < '0' || name[0] > '9') continue;
        if (name[0] - '0' <= static_cast<int>(priority)) continue;
        const std::string path = folder + "/" + name;
        const int file = open(path.c_str(), O_RDONLY | O_CLOEXEC);
        if (file < 0) continue;
        if (flock(file, LOCK_SH | LOCK_NB) == 0)
            unlink(path.c_str());
        else
            found = true;
        close(file);
        if (found) break;
    }
    closedir(dir);
    return found;
}

}  // namespace

MachineSlot::MachineSlot(const std::string& folder, int count, RunPriority priority) {
    if (count < 1) throw std::runtime_error("a slot folder needs at least one slot");
    const std::string waiting = folder + "/waiting";
    make_dirs(waiting);
    const WaitMark mark(waiting, priority);
    for (int round = 0;; ++round) {
        if (!higher_waiting(waiting, priority))
            for (int slot = 0; slot < count; ++slot) {
                const std::string path = folder + "/slot" + std::to_string(slot);
                file_ = open(path.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
                if (file_ < 0) throw std::runtime_error("cannot open the run slot " + path);
                if (flock(file_, LOCK_EX | LOCK_NB) == 0) return;
                close(file_);
                file_ = -1;
            }
        usleep(static_cast<useconds_t>(std::min(200000, 20000 * (round + 1))));
    }
}

MachineSlot::~MachineSlot() {
    if (file_ >= 0) close(file_);
}

std::string machine_slot_folder() {
    const char* base = std::getenv("TMPDIR");
    return std::string(base && *base ? base : "/tmp") + "/jurachirp-slots-" + std::to_string(static_cast<long>(getuid()));
}

int machine_slot_count() {
    const long cores = sysconf(_SC_NPROCESSORS_ONLN);
    return std::getenv("JC_JOBS") ? job_slots() : static_cast<int>(std::max(1L, cores));
}

}  // namespace jc
