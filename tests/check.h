// Pass and fail counting for the unit tests
#pragma once

#include <cmath>
#include <cstdio>
#include <functional>
#include <stdexcept>
#include <string>

inline int passed = 0;
inline int failed = 0;

inline void check(bool ok, const std::string &text, const char *file, int line) {
    if (ok) {
        ++passed;
        return;
    }
    ++failed;
    std::printf("FAIL %s:%d: %s\n", file, line, text.c_str());
}

inline void check_near(double got, double want, double tolerance, const char *text, const char *file, int line) {
    bool ok = std::fabs(got - want) <= tolerance;
    check(ok, std::string(text) + " = " + std::to_string(got) + ", want " + std::to_string(want), file, line);
}

inline void check_throws(const std::function<void()> &body, const std::string &needle, const char *text,
                         const char *file, int line) {
    try {
        body();
    } catch (const std::runtime_error &error) {
        std::string message = error.what();
        check(message.find(needle) != std::string::npos,
              std::string(text) + " threw \"" + message + "\" without \"" + needle + "\"", file, line);
        return;
    }
    check(false, std::string(text) + " did not throw", file, line);
}

// one test function, counted as failed when it throws
inline void run_test(const char *name, void (*test)()) {
    try {
        test();
    } catch (const std::exception &error) {
        ++failed;
        std::printf("FAIL %s: unexpected exception: %s\n", name, error.what());
    }
}

#define CHECK(condition) check((condition), #condition, __FILE__, __LINE__)
#define CHECK_NEAR(got, want, tolerance) check_near((got), (want), (tolerance), #got, __FILE__, __LINE__)
#define CHECK_THROWS(expression, needle) \
    check_throws([&] { (void)(expression); }, (needle), #expression, __FILE__, __LINE__)
