// jcbench: the loop bench driver
#include <cstdio>
#include <cstring>
#include <exception>
#include <string>

#include "modelfit.hpp"

int run_loop_bench(const std::string& mode);
int plot_loop(const std::string& folder, const std::string& png);
int replay_file(const std::string& trace, const std::string& folder);

int main(int argc, char** argv) {
    const std::string usage = "usage: jcbench loop | cycles | full | plot-loop RUN_FOLDER PNG | replay PIN_TRACE FOLDER | model";
    if (argc < 2) {
        std::fprintf(stderr, "%s\n", usage.c_str());
        return 2;
    }
    const std::string command = argv[1];
    try {
        if (command == "loop" || command == "cycles" || command == "full") return run_loop_bench(command);
        if (command == "model" && argc == 2) return jc::model_bench();
        if (command == "plot-loop" && argc == 4) return plot_loop(argv[2], argv[3]);
        if (command == "replay" && argc == 4) return replay_file(argv[2], argv[3]);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "jcbench %s: %s\n", command.c_str(), error.what());
        return 1;
    }
    std::fprintf(stderr, "%s\n", usage.c_str());
    return 2;
}
