#include "check.hpp"

#include <cstring>

// With no argument every case runs, otherwise the named ones.
int main(int argc, char** argv) {
    int run = 0;
    int failed = 0;
    for (const check::Case& test : check::cases()) {
        bool wanted = argc == 1;
        for (int i = 1; i < argc; ++i) wanted = wanted || std::strcmp(argv[i], test.name) == 0;
        if (!wanted) continue;

        int before = check::failures();
        try {
            test.body();
        } catch (const std::exception& error) {
            check::fail(__FILE__, __LINE__, std::string(test.name) + " threw " + error.what());
        }
        ++run;
        if (check::failures() != before) {
            ++failed;
            std::printf("FAIL %s\n", test.name);
        }
    }
    if (run == 0) {
        std::fprintf(stderr, "no test case matches\n");
        return 1;
    }
    std::printf("%d passed, %d failed\n", run - failed, failed);
    return failed == 0 ? 0 : 1;
}
