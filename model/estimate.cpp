#include "estimate.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace model {

namespace {

// gaussian tails beyond this many sigma are left out of the sums
constexpr double sigma_reach = 9;

struct Sample {
    double level = 0;
    double cursor = 0;
    double spread = 0;
    double sigma = 0;
    std::vector<double> taps;
};

// the value q that a sum of independent +-tap / 2 and gaussian noise exceeds with the given probability
double upper_quantile(const std::vector<double>& taps, double sigma, double probability, double voltage_step)
{
    double reach = 0;
    for (double tap : taps)
        reach += 0.5 * std::fabs(tap);
    // splitting a mass can widen the support by one bin a tap
    const long half = static_cast<long>(std::ceil(reach / voltage_step)) + static_cast<long>(taps.size()) + 2;
    const long bins = 2 * half + 1;
    std::vector<double> density(bins, 0);
    std::vector<double> next(bins);
    density[half] = 1;

    // each tap splits every bin's mass in two, moved by plus and minus half the tap
    for (double tap : taps) {
        const double shift = 0.5 * std::fabs(tap) / voltage_step;
        if (shift < 1e-6)
            continue;
        const long whole = static_cast<long>(shift);
        const double part = shift - whole;
        std::fill(next.begin(), next.end(), 0);
        for (long i = 0; i < bins; ++i) {
            const double mass = density[i];
            if (mass == 0)
                continue;
            next[i + whole] += 0.5 * (1 - part) * mass;
            next[i - whole] += 0.5 * (1 - part) * mass;
            if (part > 0) {
                next[i + whole + 1] += 0.5 * part * mass;
                next[i - whole - 1] += 0.5 * part * mass;
            }
        }
        density.swap(next);
    }

    std::vector<double> above(bins + 1, 0);
    for (long i = bins - 1; i >= 0; --i)
        above[i] = above[i + 1] + density[i];

    const auto exceeds = [&](double q) {
        const long low = std::max(0L, static_cast<long>(std::floor((q - sigma_reach * sigma) / voltage_step)) + half);
        const long high =
            std::min(bins - 1, static_cast<long>(std::ceil((q + sigma_reach * sigma) / voltage_step)) + half);
        double total = high + 1 < bins ? above[std::max(0L, high + 1)] : 0;
        for (long i = low; i <= high; ++i)
            total += density[i] * gaussian_tail((q - (i - half) * voltage_step) / sigma);
        return total;
    };

    double low = -reach - 2 * voltage_step;
    double high = reach + sigma_reach * sigma + 2 * voltage_step;
    for (int halving = 0; halving < 60; ++halving) {
        const double middle = 0.5 * (low + high);
        (exceeds(middle) > probability ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

}

double gaussian_tail(double x)
{
    return 0.5 * std::erfc(x / std::sqrt(2.0));
}

double tail_quantile(double probability)
{
    if (!(probability > 0 && probability < 0.5))
        throw std::runtime_error("the tail probability must lie between 0 and 0.5");
    double low = 0;
    double high = 40;
    for (int halving = 0; halving < 100; ++halving) {
        const double middle = 0.5 * (low + high);
        (gaussian_tail(middle) > probability ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

StatisticalEye statistical_eye(const DriverResponses& responses, const StatisticalSetup& setup)
{
    if (!(setup.ui > 0 && setup.voltage_step > 0 && setup.phase_steps >= 4))
        throw std::runtime_error("the unit interval, voltage step and phase steps must be positive");
    if (!(setup.random_jitter >= 0 && setup.noise > 0))
        throw std::runtime_error("the noise must be positive and the jitter not negative");
    if (setup.ffe_code < 0 || setup.ffe_code > responses.units)
        throw std::runtime_error("the ffe code must lie between 0 and the number of units");
    if (!(setup.error_rate > 0 && setup.error_rate < 0.5))
        throw std::runtime_error("the error rate must lie between 0 and 0.5");

    LinkSetup timing;
    timing.ui = setup.ui;
    timing.first = 0;
    timing.duty = setup.duty;
    timing.path_even_odd = setup.path_even_odd;

    const double main_units = responses.units - setup.ffe_code;
    const double post_units = setup.ffe_code;
    const auto& main_rise = responses.main_rise;
    const double start = std::min({main_rise.start, responses.main_fall.start, responses.post_rise.start,
                                   responses.post_fall.start});
    const double end = std::max({main_rise.end(), responses.main_fall.end(), responses.post_rise.end(),
                                 responses.post_fall.end()});
    const double slope_step = main_rise.step;

    const auto main_step = [&](double t) {
        return 0.5 * (responses.main_rise.at(t) - responses.main_fall.at(t));
    };
    const auto post_step = [&](double t) {
        return 0.5 * (responses.post_rise.at(t) - responses.post_fall.at(t));
    };
    const auto pulse = [&](long k, double t) {
        return main_units * (main_step(t - bit_start(k, timing)) - main_step(t - bit_start(k + 1, timing))) +
               post_units * (post_step(t - bit_start(k + 1, timing)) - post_step(t - bit_start(k + 2, timing)));
    };
    const auto slope = [&](double t) {
        const double main_slope = (main_step(t + 0.5 * slope_step) - main_step(t - 0.5 * slope_step)) / slope_step;
        const double post_slope = (post_step(t + 0.5 * slope_step) - post_step(t - 0.5 * slope_step)) / slope_step;
        return main_units * std::fabs(main_slope) + post_units * std::fabs(post_slope);
    };

    // cursor: the peak of an even bit's pulse
    double cursor_time = start;
    double peak = -std::numeric_limits<double>::infinity();
    for (double t = start; t <= end; t += setup.ui / 64) {
        const double value = pulse(0, t);
        if (value > peak) {
            peak = value;
            cursor_time = t;
        }
    }

    const long span = static_cast<long>(std::ceil((end - start) / setup.ui)) + 3;
    const auto sample = [&](long j, double t) {
        Sample found;
        double jitter = 0;
        for (long k = j - span; k <= j + span; ++k) {
            const double value = pulse(k, t);
            if (k == j)
                found.cursor = value;
            else if (std::fabs(value) > 1e-9)
                found.taps.push_back(value);
            if (k != j)
                found.level += 0.5 * value;
            const double edge = slope(t - bit_start(k, timing));
            jitter += edge * edge;
        }
        for (double tap : found.taps)
            found.spread += 0.5 * std::fabs(tap);
        found.sigma = std::sqrt(setup.noise * setup.noise + setup.random_jitter * setup.random_jitter * jitter);
        return found;
    };

    StatisticalEye best;
    best.height_mv = -std::numeric_limits<double>::infinity();
    for (long step = 0; step < setup.phase_steps; ++step) {
        const double phase = static_cast<double>(step) / setup.phase_steps;
        const double t = cursor_time + (phase - 0.5) * setup.ui;
        double lowest_one = std::numeric_limits<double>::infinity();
        double highest_zero = -std::numeric_limits<double>::infinity();
        double worst_one = lowest_one;
        double worst_zero = highest_zero;
        double sigma = 0;
        long taps = 0;
        for (long parity = 0; parity < 2; ++parity) {
            const Sample found = sample(parity, t + parity * setup.ui);
            const double q = upper_quantile(found.taps, found.sigma, setup.error_rate, setup.voltage_step);
            lowest_one = std::min(lowest_one, found.level + found.cursor - q);
            highest_zero = std::max(highest_zero, found.level + q);
            worst_one = std::min(worst_one, found.level + found.cursor - found.spread);
            worst_zero = std::max(worst_zero, found.level + found.spread);
            sigma = std::max(sigma, found.sigma);
            taps = std::max(taps, static_cast<long>(found.taps.size()));
        }
        const double height = 1e3 * (lowest_one - highest_zero);
        if (height > best.height_mv) {
            best.height_mv = height;
            best.worst_case_height_mv = 1e3 * (worst_one - worst_zero);
            best.phase_ui = phase;
            best.sigma_mv = 1e3 * sigma;
            best.taps = taps;
        }
    }
    return best;
}

}
