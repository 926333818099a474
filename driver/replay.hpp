// The logic's pins in a co-simulated loop run against a replay of the same RTL.
#pragma once

#include <string>
#include <vector>

#include "jcmeas.hpp"

namespace jc {

struct PinTrace {
    struct Input {
        double t;  // s, as the logic saw the change
        int ref;
        int div;
        int bit;
    };
    struct Pin {
        int cycle;  // counts rising clk_ref (DAC) or clk_div (P) edges of the run from 1
        double t;   // s, where the pins were read
        int value;
    };
    std::string title;
    std::vector<std::string> args;  // the logic's plusargs, as in the run's d_cosim model
    std::vector<Input> inputs;      // level changes, the first at time 0
    std::vector<Pin> dac;           // read in the middle of each reference cycle
    std::vector<Pin> p;             // read at each rising clk_div edge
};

// Input changes as the logic's adc_bridge saw them: at the first accepted time point past vdd/2,
// plus its 10 ps delay, so that nearly coincident edges keep the order and ties of the run.
PinTrace pin_trace(const RawPlot& raw, double vdd, const std::vector<std::string>& args,
                   const std::string& title, const std::string& dac_prefix = "d",
                   const std::string& p_prefix = "p");

void write_pin_trace(const std::string& path, const PinTrace& trace);
PinTrace read_pin_trace(const std::string& path);

struct ReplayResult {
    bool match = false;
    std::size_t dac_cycles = 0;
    std::size_t p_cycles = 0;
    std::string first_difference;  // empty when they match
};

// The co-simulated wrapper around the logic, the root that a run elaborates from the same sources.
const char* cosim_top();

// The replay's sources in a project: driver/replay.sv, benches/cosim/jc_logic_cosim.sv and rtl/*.sv.
std::vector<std::string> replay_sources(const std::string& root);

// Runs the trace's inputs through the wrapper and RTL among sources in Icarus, in folder, and
// compares the pins cycle by cycle. Throws when the replay itself cannot run.
ReplayResult replay_check(const PinTrace& trace, const std::vector<std::string>& sources, const std::string& folder);

}  // namespace jc
