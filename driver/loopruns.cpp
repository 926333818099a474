#include <stdexcept>
#include <string>

int run_loop_bench(const std::string& mode) { throw std::runtime_error("the " + mode + " run is not written yet"); }
