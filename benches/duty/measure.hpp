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

// mean high share over count whole periods, from the first rising crossing at or after from;
// throws std::runtime_error when the trace holds fewer
double duty_cycle(const Trace &trace, double level, double from, int count);

// mean width of even unit intervals less that of odd ones, from every crossing of level at or
// after from, rising and falling alike; even intervals are those in which the trace is high when
// even_high is set; throws std::runtime_error for fewer than four of each, two crossings in one
// direction in a row, or an interval under a quarter or over 1.75 times the mean (a glitch)
double even_odd(const Trace &trace, double level, double from, bool even_high);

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
