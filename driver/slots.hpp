// Run slots that every bench on the machine shares.
#pragma once

#include <string>

namespace jc {

// A waiting run takes a free slot only while no run of a higher priority waits. Short runs come
// first, because each holds up a long run or a whole bench, then the loop bench's two longest runs,
// so that they start early, and the word step's run last.
enum class RunPriority { word_step = 0, longest = 1, short_run = 2 };

// Holds one of count slots in folder, each a lock file, from construction until destruction. A lock
// dies with its holder, and so does a waiting run's mark.
class MachineSlot {
public:
    MachineSlot(const std::string& folder, int count, RunPriority priority);
    ~MachineSlot();
    MachineSlot(const MachineSlot&) = delete;
    MachineSlot& operator=(const MachineSlot&) = delete;

private:
    int file_ = -1;
};

// The machine's slot folder under TMPDIR, and its count: JC_JOBS when it is set, otherwise nproc.
std::string machine_slot_folder();
int machine_slot_count();

}  // namespace jc
