// Run slots that every bench on the machine shares.
#pragma once

#include <string>

namespace jc {

// A waiting run takes a free slot only while no run of a higher priority waits. The loop bench's
// probes come first, because each holds up a long run, then its two longest runs, then the word
// step's run, then the block runs of the model fits.
enum class RunPriority { fit = 0, medium = 1, longest = 2, probe = 3 };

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
