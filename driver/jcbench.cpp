// jcbench: the loop bench driver
#include <cstdio>
#include <cstring>
#include <exception>
#include <string>

int run_loop_bench(const std::string& mode);
int plot_loop(const std::string& folder, const std::string& png);

int main(int argc, char** argv) {
    const std::string usage = "usage: jcbench loop | integ | cycles | full | plot-loop RUN_FOLDER PNG";
    if (argc < 2) {
        std::fprintf(stderr, "%s\n", usage.c_str());
        return 2;
    }
    const std::string command = argv[1];
    try {
        if (command == "loop" || command == "integ" || command == "cycles" || command == "full") return run_loop_bench(command);
        if (command == "plot-loop" && argc == 4) return plot_loop(argv[2], argv[3]);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "jcbench %s: %s\n", command.c_str(), error.what());
        return 1;
    }
    std::fprintf(stderr, "%s\n", usage.c_str());
    return 2;
}
