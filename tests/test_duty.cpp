#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <string>
#include <utility>
#include <vector>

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

// straight 30 ps edges at the given crossings of 0.6 V, from low to 1.2 V
duty::Trace edges_at(const std::vector<std::pair<double, bool>> &crossings, double end)
{
    duty::Trace trace;
    bool level = !crossings.front().second;
    trace.time.push_back(0);
    trace.value.push_back(level ? 1.2 : 0);
    for (auto [time, rising] : crossings) {
        trace.time.push_back(time - 15e-12);
        trace.value.push_back(rising ? 0 : 1.2);
        trace.time.push_back(time + 15e-12);
        trace.value.push_back(rising ? 1.2 : 0);
    }
    trace.time.push_back(end);
    trace.value.push_back(trace.value.back());
    return trace;
}

// a ckp whose falling crossing comes 50 ps before each rising crossing of data (even intervals high), or
// before each falling one
duty::Trace clock_of(const duty::Trace &data, bool even_high)
{
    std::vector<std::pair<double, bool>> found;
    for (bool rising : {true, false})
        for (double time : duty::crossings(data, 0.6, rising))
            found.push_back({time - 50e-12, rising != even_high});
    std::sort(found.begin(), found.end());
    return edges_at(found, data.time.back());
}

// count unit intervals of a 1010 stream with even intervals high, then count of 0101, the swap holding
// the level for two intervals; the clock's even and odd halves are even and odd long, and data crosses
// 60 ps after the clock, a rising crossing rise_delay later still
std::pair<duty::Trace, duty::Trace> stream(double even, double odd, double rise_delay, int count)
{
    std::vector<std::pair<double, bool>> clock, data;
    double boundary = 100e-12;
    bool level = false;
    for (int k = 0; k < 2 * count + 1; ++k) {
        bool is_even = k % 2 == 0;
        clock.push_back({boundary, !is_even});
        bool high = is_even == (k < count);
        if (k == count)
            high = level;
        if (high != level)
            data.push_back({boundary + 60e-12 + (high ? rise_delay : 0), high});
        level = high;
        boundary += is_even ? even : odd;
    }
    return {edges_at(data, boundary + 200e-12), edges_at(clock, boundary + 200e-12)};
}

// A settled run's last two points as ngspice writes an ascii raw file; centre is the centre tap's last value, and
// whole=false cuts the file within its last point.
void write_settled_raw(const std::string &path, const std::string &centre, bool whole) {
    std::ofstream out(path);
    out << "Title: * settled run written by tests/test_duty.cpp\nDate: written by the test\n"
           "Plotname: Transient Analysis (cut out)\nFlags: real\nNo. Variables: 7\nNo. Points: 2\nVariables:\n"
           "\t0\ttime\ttime\n\t1\tv(bias_ok)\tvoltage\n\t2\tv(xdriver.ct)\tvoltage\n"
           "\t3\tv(xdriver.xreplica.dwell)\tvoltage\n\t4\tv(n.xdriver.xm1.nsg13_lv_nmos#gp)\tvoltage\n"
           "\t5\ti(vsupply)\tcurrent\n\t6\tv(padp)\tvoltage\nValues:\n"
           " 0\t2.47e-06\n\t1.1\n\t0.59\n\t0.9\n\t0.3\n\t-0.004\n\t0.7\n\n"
           " 1\t2.5e-06\n\t1.2\n\t" << centre << "\n\t1.19\n\t0.31\n";
    out << (whole ? "\t-0.005\n\t0.71\n\n" : "\t");
}

int main(int argc, char **argv)
{
    if (argc != 3) {
        std::printf("usage: test_duty CASES SCRATCH\n");
        return 2;
    }
    std::string cases = argv[1];

    // even-odd of the stretches in the files, the clock taken from their own crossings
    auto even_long = duty::read_trace(cases + "/duty_even_long.txt");
    auto even_clock = clock_of(even_long, true);
    auto found = duty::even_odd(even_long, 0.6, even_clock, 0.6, 0, 1e-6);
    check_near(found.even_odd * 1e12, 40, 0.2, "even 420 ps, odd 380 ps");
    check(found.even_high, "even intervals high");
    found = duty::even_odd(even_long, 0.6, clock_of(even_long, false), 0.6, 0, 1e-6);
    check_near(found.even_odd * 1e12, -40, 0.2, "same stream under the inverted clock");
    check(!found.even_high, "even intervals low under the inverted clock");
    auto odd_long = duty::read_trace(cases + "/duty_odd_long.txt");
    auto odd_clock = clock_of(odd_long, true);
    check_near(duty::even_odd(odd_long, 0.6, odd_clock, 0.6, 0, 1e-6).even_odd * 1e12, -60, 0.2, "even 370 ps, odd 430 ps");
    check_near(duty::even_odd(odd_long, 0.6, odd_clock, 0.6, 1.0e-9, 1e-6).even_odd * 1e12, -60, 0.2, "from a later start");

    // a differential stream crossing zero, read against a clock crossing half its supply
    duty::Trace differential = even_long;
    for (auto &value : differential.value)
        value = 0.4 * (value - 0.6);
    check_near(duty::even_odd(differential, 0, even_clock, 0.6, 0, 1e-6).even_odd * 1e12, 40, 0.2, "differential stream");
    check_throws([&] { duty::even_odd(differential, 0, even_clock, 0, 0, 1e-6); }, "clock read at the data's level");

    // both polarities: a 20 ps clock error and a 10 ps late rising edge
    auto [skewed, skewed_clock] = stream(410e-12, 390e-12, 10e-12, 12);
    double split = 12 * 400e-12 + 100e-12;
    auto high = duty::even_odd(skewed, 0.6, skewed_clock, 0.6, 0, split);
    auto low = duty::even_odd(skewed, 0.6, skewed_clock, 0.6, split + 800e-12, 1e-6);
    check_near(high.even_odd * 1e12, 0, 0.2, "late rise hides the clock error in the 1010 stretch");
    check_near(low.even_odd * 1e12, 40, 0.2, "late rise doubles it in the 0101 stretch");
    check(high.even_high && !low.even_high, "polarities of the two stretches");
    auto both = duty::even_odd_both(high, low);
    check_near(both.mean * 1e12, 20, 0.2, "mean of both polarities is the clock error");
    check_near(both.even_high * 1e12, 0, 0.2, "1010 stretch named as such");
    check_near(both.even_low * 1e12, 40, 0.2, "0101 stretch named as such");
    auto swapped = duty::even_odd_both(low, high);
    check_near(swapped.mean * 1e12, 20, 0.2, "mean with the 0101 stretch first");
    check_near(swapped.even_high * 1e12, 0, 0.2, "1010 stretch found when second");
    check_near(swapped.even_low * 1e12, 40, 0.2, "0101 stretch found when first");
    auto [balanced, balanced_clock] = stream(400e-12, 400e-12, 10e-12, 12);
    auto balanced_both = duty::even_odd_both(duty::even_odd(balanced, 0.6, balanced_clock, 0.6, 0, split),
                                             duty::even_odd(balanced, 0.6, balanced_clock, 0.6, split + 800e-12, 1e-6));
    check_near(balanced_both.mean * 1e12, 0, 0.2, "rise-fall difference alone cancels");
    check_near(balanced_both.even_high * 1e12, -20, 0.2, "rise-fall difference alone in the 1010 stretch");
    auto [short_even, short_clock] = stream(380e-12, 420e-12, 0, 12);
    auto negative = duty::even_odd_both(duty::even_odd(short_even, 0.6, short_clock, 0.6, split + 800e-12, 1e-6),
                                        duty::even_odd(short_even, 0.6, short_clock, 0.6, 0, split));
    check_near(negative.mean * 1e12, -40, 0.2, "negative clock error");

    // even-odd, inputs that must fail
    check_throws([&] { duty::even_odd_both(high, high); }, "two stretches of one polarity");
    check_throws([&] { duty::even_odd(skewed, 0.6, skewed_clock, 0.6, 0, 1e-6); }, "a stretch across the polarity swap");
    check_throws([&] { duty::read_trace(cases + "/duty_garbled.txt"); }, "garbled file");
    check_throws([&] { duty::read_trace(cases + "/duty_time_backwards.txt"); }, "time out of order");
    check_throws([&] { duty::read_trace(cases + "/duty_missing.txt"); }, "missing file");
    check_throws([&] { duty::even_odd(even_long, 0.6, even_clock, 0.6, 5.5e-9, 1e-6); }, "too few unit intervals");
    check_throws([&] { duty::even_odd(even_long, 2.0, even_clock, 0.6, 0, 1e-6); }, "no crossing at all");
    duty::Trace late_clock = even_clock;
    for (auto &time : late_clock.time)
        time += 1e-9;
    check_throws([&] { duty::even_odd(even_long, 0.6, late_clock, 0.6, 0, 1e-6); }, "no clock before the first interval");
    duty::Trace glitch = even_long;
    for (std::size_t i = 0; i < glitch.time.size(); ++i)
        if (glitch.time[i] > 300e-12 && glitch.time[i] < 320e-12)
            glitch.value[i] = 0.3;
    check_throws([&] { duty::even_odd(glitch, 0.6, even_clock, 0.6, 0, 1e-6); }, "a glitch gives two crossings in a row");
    duty::Trace uneven = even_long;
    uneven.value.pop_back();
    check_throws([&] { duty::even_odd(uneven, 0.6, even_clock, 0.6, 0, 1e-6); }, "unequal columns");
    duty::Trace half_clock;
    for (std::size_t i = 0; i < even_clock.time.size(); ++i) {
        half_clock.time.push_back(even_clock.time[i] * 0.5);
        half_clock.value.push_back(even_clock.value[i]);
    }
    check_throws([&] { duty::even_odd(even_long, 0.6, half_clock, 0.6, 0, 1e-6); }, "a clock at another rate");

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

    // widths of high and low intervals: 420 ps high and 380 ps low, at a level and inverted
    std::vector<std::pair<double, bool>> toggles;
    double edge_time = 200e-12;
    for (int k = 0; k < 12; ++k) {
        toggles.push_back({edge_time, k % 2 == 0});
        edge_time += k % 2 == 0 ? 420e-12 : 380e-12;
    }
    auto uneven_stream = edges_at(toggles, edge_time + 200e-12);
    auto widths = duty::level_widths(uneven_stream, 0.6, 0, 1e-6);
    check_near(widths.high * 1e12, 420, 0.2, "high intervals 420 ps");
    check_near(widths.low * 1e12, 380, 0.2, "low intervals 380 ps");
    duty::Trace inverted_stream = uneven_stream;
    for (auto &value : inverted_stream.value)
        value = 1.2 - value;
    auto inverted_widths = duty::level_widths(inverted_stream, 0.6, 0, 1e-6);
    check_near(inverted_widths.high * 1e12, 380, 0.2, "inverted: high intervals 380 ps");
    check_near(inverted_widths.low * 1e12, 420, 0.2, "inverted: low intervals 420 ps");
    auto odd_count = duty::level_widths(uneven_stream, 0.6, 0, toggles[7].first + 1e-12);
    check_near(odd_count.high * 1e12 - odd_count.low * 1e12, 40, 0.2, "eight crossings give three of each");
    check_throws([&] { duty::level_widths(uneven_stream, 0.6, 0, toggles[5].first + 1e-12); }, "six crossings");
    auto glitch_toggles = toggles;
    glitch_toggles.insert(glitch_toggles.begin() + 3, {{1200e-12, false}, {1250e-12, true}});
    auto glitched = edges_at(glitch_toggles, edge_time + 200e-12);
    check_throws([&] { duty::level_widths(glitched, 0.6, 0, 1e-6); }, "a glitch in the widths");
    duty::Trace short_column = uneven_stream;
    short_column.time.pop_back();
    check_throws([&] { duty::level_widths(short_column, 0.6, 0, 1e-6); }, "widths of unequal columns");

    // even-odd from widths: which level holds the even intervals
    duty::Widths known{420e-12, 380e-12};
    check_near(duty::even_odd_of_widths(known, true, false).even_odd * 1e12, 40, 1e-6, "even high, path not inverting");
    check_near(duty::even_odd_of_widths(known, true, true).even_odd * 1e12, -40, 1e-6, "even high, path inverting");
    check_near(duty::even_odd_of_widths(known, false, false).even_odd * 1e12, -40, 1e-6, "even low, path not inverting");
    check_near(duty::even_odd_of_widths(known, false, true).even_odd * 1e12, 40, 1e-6, "even low, path inverting");
    check(!duty::even_odd_of_widths(known, false, true).even_high, "the 2:1's polarity kept");

    // a code's reading: per-period means of ckp less ckn, and their mean over the last four, one whole cycle of
    // the divider, which takes out a wobble of four periods whatever its phase
    {
        const double period = 800e-12;
        duty::Trace plus, minus;
        // ckp's high time 360 ps plus a wobble of +3, -1, -3, +1 ps over four periods, 10 periods in all; ckn
        // held at 0.5 V
        for (int k = 0; k < 10; ++k) {
            double start = k * period;
            double high = 360e-12 + (k % 4 == 0 ? 3e-12 : k % 4 == 1 ? -1e-12 : k % 4 == 2 ? -3e-12 : 1e-12);
            plus.time.push_back(start + 1e-12);
            plus.value.push_back(1.2);
            plus.time.push_back(start + high - 1e-12);
            plus.value.push_back(1.2);
            plus.time.push_back(start + high + 1e-12);
            plus.value.push_back(0);
            plus.time.push_back(start + period - 1e-12);
            plus.value.push_back(0);
        }
        plus.time.insert(plus.time.begin(), 0);
        plus.value.insert(plus.value.begin(), 0.6);
        minus.time = {0, 10 * period};
        minus.value = {0.5, 0.5};
        auto means = duty::period_means(plus, minus, 9 * period + 0.5e-12, period, 8);
        check(means.size() == 8, "eight period means");
        check_near(means[0] * 1e3, (1.2 * 359e-12 / period - 0.5) * 1e3, 0.2, "first period holds the second's wobble");
        for (int start = 0; start + 4 <= 8; ++start) {
            std::vector<double> window(means.begin(), means.begin() + start + 4);
            check_near(duty::hold_reading(window, 4) * 1e3, (1.2 * 360e-12 / period - 0.5) * 1e3, 0.2,
                       "four periods at offset " + std::to_string(start) + " read the mean without the wobble");
        }
        check_near(duty::hold_reading({1, 2, 3, 4, 5, 6}, 4), 4.5, 1e-12, "the last four of six means");
        check_throws([&] { duty::hold_reading({1, 2, 3}, 4); }, "a reading over more periods than held");
        check_throws([&] { duty::hold_reading({1, 2, 3}, 0); }, "a reading over no period");
        check_throws([&] { duty::period_means(plus, minus, 9 * period, period, 12); }, "periods before the trace");
    }

    // stretches on the path's phase: the first at least five periods after the clock's start at 0.2 ns
    {
        auto timing = duty::stretch_timing(0.44e-9, 0.8e-9, 0.2e-9, 5, 5, 2, 1.2e-9);
        check_near(timing.first * 1e9, 4.44, 1e-9, "first stretch on the phase after 4.2 ns");
        check_near(timing.swap * 1e9, 8.44, 1e-9, "swap five periods later");
        check_near(timing.second * 1e9, 10.04, 1e-9, "second stretch two periods after the swap");
        check_near(timing.end * 1e9, 14.04, 1e-9, "end five periods later");
        check_near(timing.stop * 1e9, 15.24, 1e-9, "stop one lag after the end");
        auto exact = duty::stretch_timing(0.2e-9, 0.8e-9, 0.2e-9, 5, 5, 2, 1.2e-9);
        check_near(exact.first * 1e9, 4.2, 1e-9, "a phase on the earliest start keeps it");
        check_throws([&] { duty::stretch_timing(0.44e-9, 0.8e-9, 0.2e-9, 0, 5, 2, 1.2e-9); }, "no settling period");
        check_throws([&] { duty::stretch_timing(0.44e-9, 0.8e-9, 0.2e-9, 5, 5, 2, 0); }, "no lag");
    }

    // the settled run's last point as start lines: node sets, the dwell as an initial condition, no currents and
    // no internal nodes; the two-point ngspice ascii raw files are written here, a good one with a branch current
    // and an internal node among its node voltages, one cut within its last point and one whose node reads nan
    {
        std::string scratch = argv[2];
        write_settled_raw(scratch + "/duty_settled.raw", "0.6", true);
        write_settled_raw(scratch + "/duty_settled_cut.raw", "0.6", false);
        write_settled_raw(scratch + "/duty_settled_nan.raw", "nan", true);
        auto lines = duty::settled_start(scratch + "/duty_settled.raw", {"xdriver.xreplica.dwell"}, {"xdriver.ct", "padp"});
        std::vector<std::string> expected = {".nodeset v(bias_ok)=1.2", ".nodeset v(xdriver.ct)=0.6",
                                             ".ic v(xdriver.xreplica.dwell)=1.19", ".nodeset v(padp)=0.71"};
        check(lines == expected, "start lines from the last point");
        check_throws([&] { duty::settled_start(scratch + "/duty_settled.raw", {"xdriver.xreplica.dwell"}, {"main"}); },
                     "a needed node that the run does not hold");
        check_throws([&] { duty::settled_start(scratch + "/duty_settled.raw", {"dwell"}, {}); },
                     "a held node that the run does not hold");
        check_throws([&] { duty::settled_start(scratch + "/duty_settled_cut.raw", {}, {}); }, "a raw file cut in its last point");
        check_throws([&] { duty::settled_start(scratch + "/duty_settled_nan.raw", {}, {}); }, "a node that is not finite");
        check_throws([&] { duty::settled_start(scratch + "/duty_settled_missing.raw", {}, {}); }, "a missing raw file");
    }

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
