// Minimal test registry and checks for the measurement library.
#pragma once

#include <cmath>
#include <cstdio>
#include <exception>
#include <string>
#include <vector>

namespace check {

struct Case {
    const char* name;
    void (*body)();
};

inline std::vector<Case>& cases() {
    static std::vector<Case> registry;
    return registry;
}

inline int& failures() {
    static int count = 0;
    return count;
}

struct Register {
    Register(const char* name, void (*body)()) { cases().push_back({name, body}); }
};

inline void fail(const char* file, int line, const std::string& message) {
    std::fprintf(stderr, "%s:%d: %s\n", file, line, message.c_str());
    ++failures();
}

inline void near(double actual, double expected, double tolerance, const char* text,
                 const char* file, int line) {
    if (!(std::abs(actual - expected) <= tolerance)) {
        char message[512];
        std::snprintf(message, sizeof message, "%s is %.12g, expected %.12g within %.3g", text,
                      actual, expected, tolerance);
        fail(file, line, message);
    }
}

template <typename Body>
void throws(Body body, const std::string& fragment, const char* text, const char* file, int line) {
    try {
        body();
    } catch (const std::exception& error) {
        if (std::string(error.what()).find(fragment) == std::string::npos)
            fail(file, line, std::string(text) + " threw '" + error.what() + "', expected '" +
                                 fragment + "'");
        return;
    }
    fail(file, line, std::string(text) + " did not throw");
}

}  // namespace check

#define JC_TEST(name)                                               \
    static void name();                                             \
    static const check::Register name##_registered(#name, name);    \
    static void name()

#define CHECK(condition) \
    ((condition) ? void() : check::fail(__FILE__, __LINE__, "failed: " #condition))

#define CHECK_NEAR(actual, expected, tolerance) \
    check::near((actual), (expected), (tolerance), #actual, __FILE__, __LINE__)

#define CHECK_THROWS(expression, fragment) \
    check::throws([&] { (void)(expression); }, (fragment), #expression, __FILE__, __LINE__)
