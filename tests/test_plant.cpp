#include "plant.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <limits>
#include <stdexcept>
#include <string>

namespace {

int passed = 0;
int failed = 0;

void check(bool condition, const std::string &name)
{
    if (condition) {
        ++passed;
    } else {
        ++failed;
        std::printf("FAIL %s\n", name.c_str());
    }
}

bool near(double value, double expected, double tolerance)
{
    return std::fabs(value - expected) <= tolerance;
}

template <class Error>
bool throws(const std::function<void()> &action)
{
    try {
        action();
    } catch (const Error &) {
        return true;
    } catch (...) {
        return false;
    }
    return false;
}

// a step of 0.6 V from rest: duty 75% on a 1.2 V supply
void step_response()
{
    model::Detector detector;
    detector.ripple_v = 0.0;
    const double step_v = 0.6;

    // equal poles: 1 - (1 + t/tau) exp(-t/tau)
    detector.settle(0.5);
    detector.advance(0.75, 8e-9);
    check(near(detector.second_v, step_v * (1.0 - 2.0 / std::exp(1.0)), 1e-9), "equal poles at one tau");
    detector.advance(0.75, 8e-9);
    check(near(detector.second_v, step_v * (1.0 - 3.0 / std::exp(2.0)), 1e-9), "equal poles at two tau");
    check(near(detector.first_v, step_v * (1.0 - std::exp(-2.0)), 1e-9), "first pole at two tau");

    // a falling step mirrors the rising one
    detector.settle(0.5);
    detector.advance(0.25, 8e-9);
    check(near(detector.second_v, -step_v * (1.0 - 2.0 / std::exp(1.0)), 1e-9), "falling step at one tau");

    // 1 - (tau1 exp(-t/tau1) - tau2 exp(-t/tau2)) / (tau1 - tau2) at t = 8 ns
    double expected = step_v * (1.0 - (8.0 * std::exp(-1.0) - 4.0 * std::exp(-2.0)) / 4.0);
    for (int order = 0; order < 2; ++order) {
        detector.tau1_s = order ? 4e-9 : 8e-9;
        detector.tau2_s = order ? 8e-9 : 4e-9;
        detector.settle(0.5);
        detector.advance(0.75, 8e-9);
        check(near(detector.second_v, expected, 1e-9),
              std::string("unequal poles, ") + (order ? "faster first" : "slower first"));
    }

    // many short steps land where one long step does
    detector.tau1_s = 8e-9;
    detector.tau2_s = 5e-9;
    detector.settle(0.5);
    detector.advance(0.75, 20e-9);
    double whole = detector.second_v;
    detector.settle(0.5);
    for (int i = 0; i < 200; ++i)
        detector.advance(0.75, 0.1e-9);
    check(near(detector.second_v, whole, 1e-12), "200 short steps against one");
}

void comparator()
{
    model::Detector detector;
    detector.ripple_v = 0.0;

    // at 50% the offsets decide alone
    detector.settle(0.5);
    check(detector.compare(false) && !detector.compare(true), "offsets +3 mV low, -2 mV high");
    detector.offset_v[0] = -3e-3;
    detector.offset_v[1] = 2e-3;
    check(!detector.compare(false) && detector.compare(true), "offsets -3 mV low, +2 mV high");

    // swap low flips where (2 duty - 1) vdd = -offset, duty 0.49875 for +3 mV
    detector.offset_v[0] = 3e-3;
    detector.offset_v[1] = 3e-3;
    detector.settle(0.4990);
    check(detector.compare(false), "swap low above its flip");
    detector.settle(0.4985);
    check(!detector.compare(false), "swap low below its flip");

    // swap high flips where (1 - 2 duty) vdd = -offset, duty 0.50125 for +3 mV
    detector.settle(0.5010);
    check(detector.compare(true), "swap high below its flip");
    detector.settle(0.5015);
    check(!detector.compare(true), "swap high above its flip");

    // the ripple follows the signal through the swap
    detector.offset_v[0] = 0.0;
    detector.offset_v[1] = 0.0;
    detector.ripple_v = 1e-3;
    detector.settle(0.5);
    check(near(detector.strobed_v(), 1e-3, 1e-12), "ripple added at the strobe");
    check(detector.compare(false) && !detector.compare(true), "positive ripple, both orders");
    detector.ripple_v = -1e-3;
    check(!detector.compare(false) && detector.compare(true), "negative ripple, both orders");
}

void corrector()
{
    model::Corrector line = model::Corrector::parametric(0.30, 0.62, 0.0);
    check(near(line.duty(0), 0.30, 1e-12) && near(line.duty(255), 0.62, 1e-12), "parametric ends");
    check(near(line.duty(128), 0.30 + 0.32 * 128.0 / 255.0, 1e-12), "parametric middle");

    model::Corrector bowed = model::Corrector::parametric(0.30, 0.62, 0.2);
    check(bowed.duty(128) > line.duty(128) && near(bowed.duty(255), 0.62, 1e-12), "curvature bows the middle");

    model::Corrector table({0, 100, 255}, {0.30, 0.50, 0.60});
    check(near(table.duty(50), 0.40, 1e-12), "linear between entries");
    check(near(table.duty(100), 0.50, 1e-12), "at an entry");
    check(near(table.duty(200), 0.50 + 0.10 * 100.0 / 155.0, 1e-12), "upper interval");
    check(table.code_nearest_half() == 100, "code nearest 50%");
    check(line.code_nearest_half() == 159, "code nearest 50% of the line");

    model::Corrector part({64, 192}, {0.40, 0.60});
    check(throws<std::out_of_range>([&] { part.duty(63); }), "code below the table");
    check(throws<std::out_of_range>([&] { part.duty(193); }), "code above the table");
}

void garbled()
{
    const double nan = std::numeric_limits<double>::quiet_NaN();
    using model::Corrector;
    check(throws<std::invalid_argument>([] { Corrector({}, {}); }), "empty table");
    check(throws<std::invalid_argument>([] { Corrector({0}, {0.5}); }), "one-entry table");
    check(throws<std::invalid_argument>([] { Corrector({0, 128, 255}, {0.3, 0.5}); }), "unequal columns");
    check(throws<std::invalid_argument>([] { Corrector({0, 128, 255}, {0.3, 0.55, 0.5}); }), "duty not monotonic");
    check(throws<std::invalid_argument>([] { Corrector({0, 200, 128}, {0.3, 0.5, 0.6}); }), "codes out of order");
    check(throws<std::invalid_argument>([] { Corrector({0, 256}, {0.3, 0.6}); }), "code beyond 255");
    check(throws<std::invalid_argument>([&] { Corrector({0, 255}, {0.3, nan}); }), "duty not a number");
    check(throws<std::invalid_argument>([] { Corrector({0, 255}, {0.3, 1.2}); }), "duty above one");
    check(throws<std::invalid_argument>([] { Corrector::parametric(0.62, 0.30, 0.0); }), "falling span");
    check(throws<std::invalid_argument>([] { Corrector::parametric(0.30, 0.62, 1.5); }), "curvature too strong");

    model::Detector detector;
    detector.tau2_s = -8e-9;
    check(throws<std::invalid_argument>([&] { detector.advance(0.5, 1e-9); }), "negative pole");
    detector.tau2_s = 8e-9;
    detector.vdd = 0.0;
    check(throws<std::invalid_argument>([&] { detector.settle(0.5); }), "zero supply");
    detector.vdd = 1.2;
    detector.offset_v[1] = nan;
    check(throws<std::invalid_argument>([&] { detector.compare(true); }), "offset not a number");
    detector.offset_v[1] = 0.0;
    check(throws<std::invalid_argument>([&] { detector.advance(0.5, -1e-9); }), "negative time step");
    check(throws<std::invalid_argument>([&] { detector.advance(1.5, 1e-9); }), "duty above one");

    model::Startup startup;
    startup.delay_s = -1e-6;
    check(throws<std::invalid_argument>([&] { startup.bias_ok(true, 1e-6); }), "negative start-up delay");
}

void start_up()
{
    model::Startup startup;
    check(!startup.bias_ok(true, 1.49e-6) && startup.bias_ok(true, 1.5e-6), "bias_ok 1.5 us after en");
    check(!startup.bias_ok(false, 10e-6), "bias_ok low with en low");
    startup.never = true;
    check(!startup.bias_ok(true, 1.0), "bias_ok never");
}

}

int main()
{
    step_response();
    comparator();
    corrector();
    garbled();
    start_up();
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
