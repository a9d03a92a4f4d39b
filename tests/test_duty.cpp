#include "measure.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <string>

namespace {

int passed = 0;
int failed = 0;

void check(bool condition, const std::string &name)
{
    if (condition) {
        ++passed;
        return;
    }
    ++failed;
    std::printf("failed: %s\n", name.c_str());
}

void check_near(double measured, double expected, double tolerance, const std::string &name)
{
    check(std::fabs(measured - expected) <= tolerance,
          name + " (" + std::to_string(measured) + " against " + std::to_string(expected) + ")");
}

void check_throws(const std::function<void()> &action, const std::string &name)
{
    try {
        action();
    } catch (const std::exception &) {
        check(true, name);
        return;
    }
    check(false, name + " did not fail");
}

// a clock of the given duty with straight 40 ps edges, sampled every 2 ps
duty::Trace clock(double duty_value, int periods)
{
    const double period = 800e-12, edge = 40e-12, step = 2e-12;
    duty::Trace trace;
    for (double time = 0; time <= periods * period; time += step) {
        double phase = std::fmod(time + 100e-12, period);
        double fall = duty_value * period;
        double value;
        if (phase < edge / 2)
            value = 0.5 + phase / edge;
        else if (phase < fall - edge / 2)
            value = 1;
        else if (phase < fall + edge / 2)
            value = 1 - (phase - fall + edge / 2) / edge;
        else if (phase > period - edge / 2)
            value = (phase - period + edge / 2) / edge;
        else
            value = 0;
        trace.time.push_back(time);
        trace.value.push_back(1.2 * value);
    }
    return trace;
}

}

int main(int argc, char **argv)
{
    if (argc != 2) {
        std::printf("usage: test_duty CASES\n");
        return 2;
    }
    std::string cases = argv[1];

    // even-odd, known answers of both signs
    auto even_long = duty::read_trace(cases + "/duty_even_long.txt");
    check_near(duty::even_odd(even_long, 0.6, 0, true) * 1e12, 40, 0.2, "even 420 ps, odd 380 ps");
    check_near(duty::even_odd(even_long, 0.6, 0, false) * 1e12, -40, 0.2, "same stream read with even low");
    auto odd_long = duty::read_trace(cases + "/duty_odd_long.txt");
    check_near(duty::even_odd(odd_long, 0.6, 0, true) * 1e12, -60, 0.2, "even 370 ps, odd 430 ps");
    check_near(duty::even_odd(odd_long, 0.6, 1.0e-9, true) * 1e12, -60, 0.2, "from a later start");

    check_near(duty::even_odd(clock(0.21, 8), 0.6, 0, true) * 1e12, -464, 1, "a corrector stuck at 21%");

    // even-odd, inputs that must fail
    check_throws([&] { duty::read_trace(cases + "/duty_garbled.txt"); }, "garbled file");
    check_throws([&] { duty::read_trace(cases + "/duty_time_backwards.txt"); }, "time out of order");
    check_throws([&] { duty::read_trace(cases + "/duty_missing.txt"); }, "missing file");
    check_throws([&] { duty::even_odd(even_long, 0.6, 5.5e-9, true); }, "too few unit intervals");
    check_throws([&] { duty::even_odd(even_long, 2.0, 0, true); }, "no crossing at all");
    duty::Trace glitch = even_long;
    for (std::size_t i = 0; i < glitch.time.size(); ++i)
        if (glitch.time[i] > 300e-12 && glitch.time[i] < 320e-12)
            glitch.value[i] = 0.3;
    check_throws([&] { duty::even_odd(glitch, 0.6, 0, true); }, "a glitch gives two crossings in a row");
    duty::Trace uneven = even_long;
    uneven.value.pop_back();
    check_throws([&] { duty::even_odd(uneven, 0.6, 0, true); }, "unequal columns");

    // duty, known answers
    check_near(duty::duty_cycle(clock(0.45, 8), 0.6, 0, 4), 0.45, 0.002, "duty 45%");
    check_near(duty::duty_cycle(clock(0.58, 8), 0.6, 0, 6), 0.58, 0.002, "duty 58%");
    check_throws([&] { duty::duty_cycle(clock(0.45, 3), 0.6, 0, 4); }, "fewer periods than asked");

    // mean over a window, known answers
    auto square = clock(0.45, 8);
    check_near(duty::mean_between(square, 100e-12, 100e-12 + 4 * 800e-12), 0.45 * 1.2, 1e-4, "mean of a 45% clock");
    check_near(duty::mean_between(square, 330e-12, 330e-12 + 800e-12), 0.45 * 1.2, 1e-4, "mean over one period at any phase");
    check_throws([&] { duty::mean_between(square, 0, 20e-9); }, "window past the end");

    // flip of the comparator on a ramp
    duty::Trace difference, decision;
    for (int k = 0; k <= 2000; ++k) {
        double time = k * 0.5e-9;
        difference.time.push_back(time);
        difference.value.push_back(-20e-3 + 40e-3 * time / 1e-6);
        decision.time.push_back(time);
        // decided at each strobe (1 ns + n 3.2 ns), valid 1.6 ns later
        double strobe = 1e-9 + std::floor((time - 1e-9) / 3.2e-9) * 3.2e-9;
        double seen = -20e-3 + 40e-3 * strobe / 1e-6;
        decision.value.push_back(time >= 1e-9 + 0.8e-9 && seen > 3e-3 ? 1.2 : 0.0);
    }
    auto [value, rising] = duty::flip_point(difference, decision, 1e-9, 3.2e-9, 1.6e-9);
    check_near(value * 1e3, 3.0, 0.15, "flip at 3 mV");
    check(rising, "flip direction");
    duty::Trace flat = decision;
    for (auto &level : flat.value)
        level = 0;
    check_throws([&] { duty::flip_point(difference, flat, 1e-9, 3.2e-9, 1.6e-9); }, "no flip in the ramp");

    // two-pole step, settling and fit
    std::vector<std::pair<double, double>> samples;
    for (int k = 0; k < 90; ++k) {
        double time = 1e-9 + k * 3.2e-9;
        samples.push_back({time, 0.1 + (-0.5 - 0.1) * duty::two_pole_step(time - 1e-9, 8e-9, 20e-9)});
    }
    auto [tau1, tau2] = duty::fit_poles(samples, 1e-9, -0.5, 0.1);
    check_near(tau1 * 1e9, 8, 0.4, "shorter pole");
    check_near(tau2 * 1e9, 20, 1.0, "longer pole");
    double expected = 0;
    for (double time = 0; time < 300e-9; time += 0.01e-9)
        if (0.6 * duty::two_pole_step(time, 8e-9, 20e-9) > 1e-3)
            expected = time;
    check_near(duty::settling_time(samples, 1e-9, 0.1, 1e-3, 10) * 1e9, expected * 1e9, 3.3, "settling to 1 mV");
    std::vector<std::pair<double, double>> late(samples.begin(), samples.begin() + 30);
    check_throws([&] { duty::settling_time(late, 1e-9, 0.1, 1e-3, 10); }, "not settled inside the window");

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
