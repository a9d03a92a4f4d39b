#pragma once

#include <string>
#include <utility>
#include <vector>

namespace duty {

// a sampled waveform; every function below throws std::invalid_argument for one that is
// empty, not finite, of unequal columns or not strictly rising in time
struct Trace {
    std::vector<double> time;
    std::vector<double> value;
};

void check_trace(const Trace &trace);

// two numbers a line, time and value; throws std::runtime_error for a missing or garbled file
Trace read_trace(const std::string &path);

double value_at(const Trace &trace, double time);

// mean of the trace between from and to by the trapezoid rule, the ends interpolated
double mean_between(const Trace &trace, double from, double to);

std::vector<double> crossings(const Trace &trace, double level, bool rising);

// the mean of plus less minus in each of count whole periods that end at end, earliest first; throws
// std::runtime_error where a period lies outside either trace
std::vector<double> period_means(const Trace &plus, const Trace &minus, double end, double period, int count);

// the mean of the last count of a code's per-period means, which over four periods of ckp spans one whole cycle
// of the divider; throws std::invalid_argument for fewer means than count or a count under one
double hold_reading(const std::vector<double> &means, int count);

// mean high share over count whole periods, from the first rising crossing at or after from;
// throws std::runtime_error when the trace holds fewer
double duty_cycle(const Trace &trace, double level, double from, int count);

// the even-odd of one stretch of a 1010 stream: the mean width of even unit intervals less that of odd
// ones, from every crossing of data_level between from and to, rising and falling alike. A unit interval is
// even when the clock's last crossing of clock_level before it fell, because the 2:1 passes its even input
// while ckp is low. even_high tells whether the even intervals were high. Throws std::runtime_error for
// fewer than four of each, two crossings in one direction in a row, an interval under a quarter or over
// 1.75 times the mean (a glitch), two even or two odd intervals in a row, or even intervals at both levels.
struct Stretch {
    double even_odd = 0;
    bool even_high = false;
};

Stretch even_odd(const Trace &data, double data_level, const Trace &clock, double clock_level, double from, double to);

// the even-odd of both polarities of the stream, each taken once, and their mean, in which the data
// path's rise-fall delay difference and the clocks' complement skew cancel; throws std::runtime_error
// unless one stretch had its even intervals high and the other low
struct EvenOdd {
    double even_high = 0;
    double even_low = 0;
    double mean = 0;
};

EvenOdd even_odd_both(const Stretch &first, const Stretch &second);

// mean widths of the high and low intervals between successive crossings of level from from to to, the last
// crossing left out when that evens the count of high and low intervals. Throws std::runtime_error for fewer
// than three of either, two crossings in one direction in a row, or an interval under a quarter or over 1.75
// times the mean (a glitch or a missed bit).
struct Widths {
    double high = 0;
    double low = 0;
};

Widths level_widths(const Trace &data, double level, double from, double to);

// the even-odd of a 1010 stretch after a path from a 2:1 output, from its widths: the 2:1's even intervals
// were high when even_high, and the path inverts when inverted
Stretch even_odd_of_widths(const Widths &widths, bool even_high, bool inverted);

// When a circuit's first stretch starts and its inputs swap: the first stretch starts at the first time of the
// form phase + k period that lies at least settle_periods periods after the clock input's start, each stretch
// holds stretch_periods periods, swap_periods separate them, and the transient runs lag past the second's end.
// Throws std::invalid_argument for a count under one or a period or lag that is not positive.
struct StretchTiming {
    double first = 0, swap = 0, second = 0, end = 0, stop = 0;
};

StretchTiming stretch_timing(double phase, double period, double clock_start, int settle_periods, int stretch_periods,
                             int swap_periods, double lag);

// Start lines for a circuit from the last point of an ngspice ascii raw file of a settled run of the same circuit:
// a .nodeset for every node voltage, but an .ic for each node in held, which holds state that an operating point
// cannot know. Branch currents and ngspice's internal nodes (names with #) are left out. Throws
// std::runtime_error for a missing file, no whole last point, a value that is not finite, or a node of held or
// of needed that the file does not hold.
std::vector<std::string> settled_start(const std::string &path, const std::vector<std::string> &held,
                                       const std::vector<std::string> &needed);

// the averaged difference at the first strobe whose decision differs from the one before, and
// the new decision; difference and decision are sampled at each strobe and valid_delay after it
std::pair<double, bool> flip_point(const Trace &difference, const Trace &decision, double first_strobe,
                                   double strobe_period, double valid_delay);

// (time, value) at each strobe from first on
std::vector<std::pair<double, double>> strobe_samples(const Trace &trace, double first, double period);

// time from start until every later sample stays within band of final; throws std::runtime_error
// when one of the last count samples is still outside
double settling_time(const std::vector<std::pair<double, double>> &samples, double start, double final_value,
                     double band, int count);

// share of a unit step left after time for two real poles
double two_pole_step(double time, double tau1, double tau2);

// the two time constants, shorter first, that best fit a step from initial to final
std::pair<double, double> fit_poles(const std::vector<std::pair<double, double>> &samples, double start,
                                    double initial, double final_value);

}
