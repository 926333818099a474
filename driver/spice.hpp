// Running ngspice from the bench driver: corners, run folders and decks.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "slots.hpp"

namespace jc {

struct Corner {
    std::string name;
    double vdd = 1.2;
    double temp = 27.0;
    std::string header;   // corner libraries and parameters, from sign-off
    std::string netlist;  // the leaf cells
    std::string dir;      // where this bench may write
    std::string root;     // the project
};

// Reads SIGNOFF_CORNER, _VDD, _TEMP, _HEADER, _NETLIST and _DIR; throws when one is missing.
Corner corner_from_env();

// A deck made from a template in benches/: each @KEY@ is replaced, and an unknown key is an error.
std::string fill_template(const std::string& text, const std::map<std::string, std::string>& keys);
std::string read_text(const std::string& path);
void write_text(const std::string& path, const std::string& text);

struct SpiceRun {
    std::string folder;
    std::string deck;
    std::string log;
    double cpu_seconds = 0.0;
};

// Makes folder (with a .spiceinit for one thread and the kit's OSDI models), writes the deck and runs
// ngspice in batch mode in one of the machine's run slots. Throws when ngspice fails or its log
// reports an error.
SpiceRun run_spice(const Corner& corner, const std::string& folder, const std::string& deck_text,
                   RunPriority priority = RunPriority::short_run);

// Makes a folder and its parents.
void make_dirs(const std::string& path);

// CPU seconds of every ngspice run so far.
double spice_cpu_seconds();

std::string fmt(double value, int digits = 6);

}  // namespace jc
