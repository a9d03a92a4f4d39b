#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iterator>
#include <sstream>
#include <stdexcept>

namespace duty {

void check_trace(const Trace &trace)
{
    if (trace.time.size() != trace.value.size())
        throw std::invalid_argument("a trace with unequal columns");
    if (trace.time.size() < 2)
        throw std::invalid_argument("a trace of fewer than two points");
    for (std::size_t i = 0; i < trace.time.size(); ++i) {
        if (!std::isfinite(trace.time[i]) || !std::isfinite(trace.value[i]))
            throw std::invalid_argument("a trace with a value that is not finite");
        if (i > 0 && trace.time[i] <= trace.time[i - 1])
            throw std::invalid_argument("a trace whose time does not rise");
    }
}

Trace read_trace(const std::string &path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read " + path);
    Trace trace;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::istringstream words(line);
        double time, value;
        std::string rest;
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        if (!(words >> time >> value) || (words >> rest))
            throw std::runtime_error(path + ": line " + std::to_string(number) + " is not two numbers");
        trace.time.push_back(time);
        trace.value.push_back(value);
    }
    check_trace(trace);
    return trace;
}

double value_at(const Trace &trace, double time)
{
    check_trace(trace);
    if (time < trace.time.front() || time > trace.time.back())
        throw std::runtime_error("no sample at " + std::to_string(time * 1e9) + " ns");
    std::size_t low = 0, high = trace.time.size() - 1;
    while (high - low > 1) {
        std::size_t middle = (low + high) / 2;
        if (trace.time[middle] <= time)
            low = middle;
        else
            high = middle;
    }
    double share = (time - trace.time[low]) / (trace.time[high] - trace.time[low]);
    return trace.value[low] + share * (trace.value[high] - trace.value[low]);
}

double mean_between(const Trace &trace, double from, double to)
{
    check_trace(trace);
    if (!(to > from) || from < trace.time.front() || to > trace.time.back())
        throw std::runtime_error("the averaging window lies outside the trace");
    double area = 0;
    double last_time = from, last_value = value_at(trace, from);
    for (std::size_t i = 0; i < trace.time.size(); ++i) {
        if (trace.time[i] <= from)
            continue;
        if (trace.time[i] >= to)
            break;
        area += (trace.time[i] - last_time) * (trace.value[i] + last_value) / 2;
        last_time = trace.time[i];
        last_value = trace.value[i];
    }
    area += (to - last_time) * (value_at(trace, to) + last_value) / 2;
    return area / (to - from);
}

std::vector<double> crossings(const Trace &trace, double level, bool rising)
{
    check_trace(trace);
    std::vector<double> found;
    for (std::size_t i = 1; i < trace.time.size(); ++i) {
        double v0 = trace.value[i - 1], v1 = trace.value[i];
        bool crossed = rising ? (v0 < level && level <= v1) : (v0 > level && level >= v1);
        if (crossed)
            found.push_back(trace.time[i - 1] + (trace.time[i] - trace.time[i - 1]) * (level - v0) / (v1 - v0));
    }
    return found;
}

std::vector<double> period_means(const Trace &plus, const Trace &minus, double end, double period, int count)
{
    if (count < 1 || !(period > 0))
        throw std::invalid_argument("period means need a count of one or more and a positive period");
    std::vector<double> means;
    for (int k = count; k >= 1; --k) {
        double from = end - k * period;
        means.push_back(mean_between(plus, from, from + period) - mean_between(minus, from, from + period));
    }
    return means;
}

double hold_reading(const std::vector<double> &means, int count)
{
    if (count < 1 || int(means.size()) < count)
        throw std::invalid_argument("a reading over " + std::to_string(count) + " periods of " +
                                    std::to_string(means.size()));
    double sum = 0;
    for (std::size_t k = means.size() - count; k < means.size(); ++k)
        sum += means[k];
    return sum / count;
}

StretchTiming stretch_timing(double phase, double period, double clock_start, int settle_periods, int stretch_periods,
                             int swap_periods, double lag)
{
    if (settle_periods < 1 || stretch_periods < 1 || swap_periods < 1 || !(period > 0) || !(lag > 0))
        throw std::invalid_argument("stretch timing needs counts of one or more and a positive period and lag");
    double earliest = clock_start + settle_periods * period;
    StretchTiming timing;
    timing.first = phase + std::ceil((earliest - phase) / period - 1e-9) * period;
    timing.swap = timing.first + stretch_periods * period;
    timing.second = timing.swap + swap_periods * period;
    timing.end = timing.second + stretch_periods * period;
    timing.stop = timing.end + lag;
    return timing;
}

std::vector<std::string> settled_start(const std::string &path, const std::vector<std::string> &held,
                                       const std::vector<std::string> &needed)
{
    std::ifstream raw(path);
    if (!raw)
        throw std::runtime_error("cannot read " + path);
    std::string line;
    int count = -1;
    std::vector<std::string> names;
    while (std::getline(raw, line)) {
        if (line.rfind("No. Variables:", 0) == 0)
            count = std::stoi(line.substr(14));
        if (line == "Variables:")
            break;
    }
    for (int i = 0; i < count && std::getline(raw, line); ++i) {
        std::istringstream words(line);
        std::string index, name;
        words >> index >> name;
        names.push_back(name);
    }
    while (std::getline(raw, line) && line != "Values:") {
    }
    std::vector<std::string> values;
    std::string word;
    while (raw >> word)
        values.push_back(word);
    if (count < 2 || int(names.size()) != count || values.empty() || values.size() % (count + 1) != 0)
        throw std::runtime_error("the settled run's raw file " + path + " holds no whole point");
    std::size_t last = values.size() - (count + 1);
    std::vector<std::string> lines;
    std::vector<std::string> found;
    for (int i = 1; i < count; ++i) {
        const std::string &name = names[i];
        if (name.size() < 4 || name.rfind("v(", 0) != 0 || name.back() != ')' || name.find('#') != std::string::npos)
            continue;
        std::string node = name.substr(2, name.size() - 3);
        const std::string &text = values[last + 1 + i];
        double voltage = 0;
        try {
            std::size_t used = 0;
            voltage = std::stod(text, &used);
            if (used != text.size())
                throw std::invalid_argument(text);
        } catch (const std::exception &) {
            throw std::runtime_error("the settled run gives " + node + " = " + text);
        }
        if (!std::isfinite(voltage))
            throw std::runtime_error("the settled run gives " + node + " = " + text);
        bool hold = std::find(held.begin(), held.end(), node) != held.end();
        lines.push_back(std::string(hold ? ".ic" : ".nodeset") + " v(" + node + ")=" + text);
        found.push_back(node);
    }
    for (const auto *list : {&held, &needed})
        for (const auto &node : *list)
            if (std::find(found.begin(), found.end(), node) == found.end())
                throw std::runtime_error("the settled run in " + path + " holds no " + node);
    return lines;
}

double duty_cycle(const Trace &trace, double level, double from, int count)
{
    std::vector<double> rising, falling;
    for (double time : crossings(trace, level, true))
        if (time >= from)
            rising.push_back(time);
    for (double time : crossings(trace, level, false))
        if (time >= from)
            falling.push_back(time);
    if (count < 1 || int(rising.size()) < count + 1)
        throw std::runtime_error("fewer whole periods than asked for the duty");
    double high = 0;
    for (int k = 0; k < count; ++k) {
        int inside = 0;
        for (double time : falling) {
            if (time > rising[k] && time < rising[k + 1]) {
                high += time - rising[k];
                ++inside;
            }
        }
        if (inside != 1)
            throw std::runtime_error("a period without exactly one falling crossing");
    }
    return high / (rising[count] - rising[0]);
}

// crossings of both directions inside [from, to], in time order, each with its direction
static std::vector<std::pair<double, bool>> window_crossings(const Trace &data, double level, double from, double to)
{
    std::vector<std::pair<double, bool>> edges;
    for (bool rising : {true, false})
        for (double time : crossings(data, level, rising))
            if (time >= from && time <= to)
                edges.push_back({time, rising});
    std::sort(edges.begin(), edges.end());
    return edges;
}

Stretch even_odd(const Trace &data, double data_level, const Trace &clock, double clock_level, double from, double to)
{
    auto edges = window_crossings(data, data_level, from, to);
    std::vector<std::pair<double, bool>> clock_edges;
    for (bool rising : {true, false})
        for (double time : crossings(clock, clock_level, rising))
            clock_edges.push_back({time, rising});
    std::sort(clock_edges.begin(), clock_edges.end());

    if (edges.size() < 9)
        throw std::runtime_error("fewer than four even and four odd unit intervals");
    double mean = (edges.back().first - edges.front().first) / double(edges.size() - 1);
    double even_sum = 0, odd_sum = 0;
    int even_count = 0, odd_count = 0, even_high_count = 0;
    bool last_even = false;
    for (std::size_t i = 1; i < edges.size(); ++i) {
        if (edges[i].second == edges[i - 1].second)
            throw std::runtime_error("two crossings in the same direction in a row");
        double start = edges[i - 1].first;
        double width = edges[i].first - start;

        // a glitch or a missed bit shows as an interval far from the unit interval
        if (width < 0.25 * mean || width > 1.75 * mean)
            throw std::runtime_error("a unit interval far from the mean, a glitch or a missed bit");

        // the clock's last crossing before the interval starts
        auto after = std::lower_bound(clock_edges.begin(), clock_edges.end(), std::make_pair(start, false));
        if (after == clock_edges.begin())
            throw std::runtime_error("no clock crossing before a unit interval");
        bool even = !std::prev(after)->second;
        if (i > 1 && even == last_even)
            throw std::runtime_error("two even or two odd unit intervals in a row");
        last_even = even;
        if (even) {
            even_sum += width;
            ++even_count;
            even_high_count += edges[i - 1].second ? 1 : 0;
        } else {
            odd_sum += width;
            ++odd_count;
        }
    }
    if (even_count < 4 || odd_count < 4)
        throw std::runtime_error("fewer than four even and four odd unit intervals");
    if (even_high_count != 0 && even_high_count != even_count)
        throw std::runtime_error("even unit intervals at both levels, so the stream is not 1010");
    return {even_sum / even_count - odd_sum / odd_count, even_high_count == even_count};
}

EvenOdd even_odd_both(const Stretch &first, const Stretch &second)
{
    if (first.even_high == second.even_high)
        throw std::runtime_error("both stretches of the stream have the same polarity");
    const Stretch &high = first.even_high ? first : second;
    const Stretch &low = first.even_high ? second : first;
    return {high.even_odd, low.even_odd, (high.even_odd + low.even_odd) / 2};
}

Widths level_widths(const Trace &data, double level, double from, double to)
{
    auto edges = window_crossings(data, level, from, to);
    if (edges.size() % 2 == 0 && !edges.empty())
        edges.pop_back();
    if (edges.size() < 7)
        throw std::runtime_error("fewer than three high and three low intervals");
    double mean = (edges.back().first - edges.front().first) / double(edges.size() - 1);
    Widths widths;
    int high_count = 0, low_count = 0;
    for (std::size_t i = 1; i < edges.size(); ++i) {
        if (edges[i].second == edges[i - 1].second)
            throw std::runtime_error("two crossings in the same direction in a row");
        double width = edges[i].first - edges[i - 1].first;
        if (width < 0.25 * mean || width > 1.75 * mean)
            throw std::runtime_error("an interval far from the mean, a glitch or a missed bit");
        if (edges[i - 1].second) {
            widths.high += width;
            ++high_count;
        } else {
            widths.low += width;
            ++low_count;
        }
    }
    if (high_count < 3 || low_count < 3)
        throw std::runtime_error("fewer than three high and three low intervals");
    widths.high /= high_count;
    widths.low /= low_count;
    return widths;
}

Stretch even_odd_of_widths(const Widths &widths, bool even_high, bool inverted)
{
    bool even_level_high = even_high != inverted;
    return {even_level_high ? widths.high - widths.low : widths.low - widths.high, even_high};
}

std::pair<double, bool> flip_point(const Trace &difference, const Trace &decision, double first_strobe,
                                   double strobe_period, double valid_delay)
{
    check_trace(decision);
    double top = decision.value.front();
    for (double value : decision.value)
        top = std::max(top, value);
    double level = top / 2;
    std::vector<std::pair<double, bool>> found;
    for (double time = first_strobe; time + valid_delay <= decision.time.back(); time += strobe_period)
        found.push_back({value_at(difference, time), value_at(decision, time + valid_delay) > level});
    if (found.size() < 3)
        throw std::runtime_error("too few strobes in the ramp");
    for (std::size_t i = 1; i < found.size(); ++i)
        if (found[i].second != found[i - 1].second)
            return {(found[i].first + found[i - 1].first) / 2, found[i].second};
    throw std::runtime_error("det_out never flipped inside the ramp");
}

std::vector<std::pair<double, double>> strobe_samples(const Trace &trace, double first, double period)
{
    check_trace(trace);
    std::vector<std::pair<double, double>> found;
    for (double time = first; time <= trace.time.back(); time += period)
        found.push_back({time, value_at(trace, time)});
    return found;
}

double settling_time(const std::vector<std::pair<double, double>> &samples, double start, double final_value,
                     double band, int count)
{
    if (int(samples.size()) <= count)
        throw std::runtime_error("too few samples for the settling time");
    int last_outside = -1;
    for (std::size_t i = 0; i < samples.size(); ++i)
        if (std::fabs(samples[i].second - final_value) > band)
            last_outside = int(i);
    if (last_outside < 0)
        return 0;
    if (last_outside >= int(samples.size()) - count)
        throw std::runtime_error("the filter did not settle inside the transient");
    return samples[last_outside + 1].first - start;
}

double two_pole_step(double time, double tau1, double tau2)
{
    if (std::fabs(tau1 - tau2) < 1e-15)
        return std::exp(-time / tau1) * (1 + time / tau1);
    return (tau1 * std::exp(-time / tau1) - tau2 * std::exp(-time / tau2)) / (tau1 - tau2);
}

std::pair<double, double> fit_poles(const std::vector<std::pair<double, double>> &samples, double start,
                                    double initial, double final_value)
{
    if (std::fabs(final_value - initial) < 10e-3)
        throw std::runtime_error("no step to fit");
    std::vector<std::pair<double, double>> points;
    for (auto [time, value] : samples)
        if (time > start)
            points.push_back({time - start, (value - final_value) / (initial - final_value)});
    std::vector<double> grid;
    for (int k = 0; k < 110; ++k)
        grid.push_back(0.5e-9 * std::pow(1.04, k));
    double best = -1, best1 = 0, best2 = 0;
    for (std::size_t i = 0; i < grid.size(); ++i) {
        for (std::size_t j = i; j < grid.size(); ++j) {
            double error = 0;
            for (auto [time, share] : points) {
                double miss = share - two_pole_step(time, grid[i], grid[j]);
                error += miss * miss;
            }
            if (best < 0 || error < best) {
                best = error;
                best1 = grid[i];
                best2 = grid[j];
            }
        }
    }
    return {best1, best2};
}

}
