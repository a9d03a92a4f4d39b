#pragma once

#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <sstream>
#include <string>

namespace tally {

inline int passed = 0;
inline int failed = 0;

inline void check(bool condition, const std::string& name)
{
    if (condition) {
        ++passed;
        return;
    }
    ++failed;
    std::printf("failed: %s\n", name.c_str());
}

inline void check_near(double measured, double expected, double tolerance, const std::string& name)
{
    char detail[128];
    std::snprintf(detail, sizeof detail, " (%.9g against %.9g)", measured, expected);
    check(std::fabs(measured - expected) <= tolerance, name + detail);
}

// a refusal must throw Error; any other exception stops the case
template <typename Error = std::exception, typename Action>
void check_fails(Action action, const std::string& name)
{
    try {
        action();
    } catch (const Error&) {
        ++passed;
        return;
    }
    ++failed;
    std::printf("failed: %s (no error)\n", name.c_str());
}

template <typename Case>
void guarded(const std::string& name, Case body)
{
    try {
        body();
    } catch (const std::exception& error) {
        ++failed;
        std::printf("failed: %s stopped on '%s'\n", name.c_str(), error.what());
    }
}

inline int summary()
{
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}

// runs a shell command with its output in out_path and its errors in error_path; returns its exit status
inline int run_command(const std::string& command, const std::string& out_path, const std::string& error_path,
                       std::string& output)
{
    const int status = std::system((command + " > " + out_path + " 2> " + error_path).c_str());
    std::ifstream file(out_path);
    std::stringstream text;
    text << file.rdbuf();
    output = text.str();
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

}
