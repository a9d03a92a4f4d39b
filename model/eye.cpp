#include "eye.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>
#include <utility>

namespace model {

namespace {

constexpr double two_pi = 6.283185307179586;

double fraction(double x)
{
    const double part = x - std::floor(x);
    return part < 1 ? part : 0;
}

double circular_mean(const std::vector<double>& phases)
{
    double sine = 0;
    double cosine = 0;
    for (double phase : phases) {
        sine += std::sin(two_pi * phase);
        cosine += std::cos(two_pi * phase);
    }
    return fraction(std::atan2(sine, cosine) / two_pi);
}

void check_setup(const Waveform& wave, const std::vector<int>& bits, const EyeSetup& setup)
{
    if (!(std::isfinite(setup.ui) && setup.ui > 0))
        throw std::runtime_error("the unit interval must be positive");
    if (!std::isfinite(setup.first))
        throw std::runtime_error("the first bit's time must be finite");
    if (setup.skip < 0 || setup.max_latency_ui < 0)
        throw std::runtime_error("skip and latency must not be negative");
    if (setup.phase_steps < 64)
        throw std::runtime_error("the latency search needs at least 64 phase steps a unit interval");
    if (bits.empty())
        throw std::runtime_error("no bits");
    if (wave.time.size() < 2 || wave.time.size() != wave.value.size())
        throw std::runtime_error("the waveform needs at least two rows");

    const long n = bits.size();
    if (static_cast<long>(wave.time.size()) < n)
        throw std::runtime_error("the waveform holds " + std::to_string(wave.time.size()) + " rows for " +
                                 std::to_string(n) + " bits");
    if (wave.time.back() < setup.first + n * setup.ui)
        throw std::runtime_error("the waveform ends before the last bit has left the near end");
}

// every delay from 0 to max_latency_ui + 1 in phase steps, over the same bits;
// the centre of the widest run of best agreement, in ui
double search_delay(const Waveform& wave, const std::vector<int>& bits, const EyeSetup& setup)
{
    const double ui = setup.ui;
    const long steps = setup.phase_steps;
    const long candidates = (setup.max_latency_ui + 1) * steps;
    const long n = bits.size();

    const long first_bit = std::max(setup.skip, static_cast<long>(std::ceil((wave.time.front() - setup.first) / ui)));
    const long last_bit =
        std::min(n - 1, static_cast<long>(std::floor((wave.time.back() - setup.first) / ui)) - setup.max_latency_ui - 1);
    if (first_bit > last_bit)
        throw std::runtime_error("the waveform is too short to search latencies up to " +
                                 std::to_string(setup.max_latency_ui) + " ui after the skipped bits");

    std::vector<char> positive((last_bit - first_bit) * steps + candidates);
    for (size_t g = 0; g < positive.size(); ++g)
        positive[g] = wave.at(setup.first + (first_bit + static_cast<double>(g) / steps) * ui) > 0;

    std::vector<long> agreements(candidates, 0);
    for (long k = first_bit; k <= last_bit; ++k) {
        const char* sample = &positive[(k - first_bit) * steps];
        for (long j = 0; j < candidates; ++j)
            agreements[j] += sample[j] == bits[k];
    }

    const long best = *std::max_element(agreements.begin(), agreements.end());
    long widest_start = 0;
    long widest_length = 0;
    long run_start = -1;
    for (long j = 0; j <= candidates; ++j) {
        const bool in_run = j < candidates && agreements[j] == best;
        if (in_run && run_start < 0)
            run_start = j;
        if (!in_run && run_start >= 0) {
            if (j - run_start > widest_length) {
                widest_start = run_start;
                widest_length = j - run_start;
            }
            run_start = -1;
        }
    }
    return (widest_start + 0.5 * (widest_length - 1)) / steps;
}

// the bits whose sample at first + (k + delay) * ui lies on the waveform
std::pair<long, long> covered_bits(const Waveform& wave, const std::vector<int>& bits, const EyeSetup& setup,
                                   double delay)
{
    const long n = bits.size();
    const long from = std::max(setup.skip,
                               static_cast<long>(std::ceil((wave.time.front() - setup.first) / setup.ui - delay)));
    const long to = std::min(n - 1,
                             static_cast<long>(std::floor((wave.time.back() - setup.first) / setup.ui - delay)));
    if (from > to)
        throw std::runtime_error("no bit to compare at the found latency");
    return {from, to};
}

}

std::vector<double> zero_crossings(const Waveform& wave, double from, double to)
{
    std::vector<double> times;
    for (size_t i = 1; i < wave.time.size(); ++i) {
        const double v0 = wave.value[i - 1];
        const double v1 = wave.value[i];
        if ((v0 > 0) == (v1 > 0))
            continue;
        const double t = wave.time[i - 1] + (wave.time[i] - wave.time[i - 1]) * v0 / (v0 - v1);
        if (t >= from && t <= to)
            times.push_back(t);
    }
    return times;
}

Eye measure_eye(const Waveform& wave, const std::vector<int>& bits, const EyeSetup& setup)
{
    check_setup(wave, bits, setup);
    const double ui = setup.ui;
    const double searched = search_delay(wave, bits, setup);

    // crossings between the compared bits, folded into one ui; the eye centre half a ui after them, at the
    // latency nearest the search; again until the crossings between the compared bits stay the same
    std::vector<double> crossings;
    std::vector<double> phases;
    double crossing = 0;
    double centre = searched;
    for (int pass = 0; pass < 4; ++pass) {
        const auto [from, to] = covered_bits(wave, bits, setup, centre);
        auto found = zero_crossings(wave, setup.first + (from + centre) * ui, setup.first + (to + centre) * ui);
        if (found.empty())
            throw std::runtime_error("no zero crossing between the compared bits");
        const bool settled = found == crossings;
        crossings = std::move(found);
        phases.clear();
        for (double t : crossings)
            phases.push_back(fraction((t - setup.first) / ui));
        crossing = circular_mean(phases);
        centre = std::round(centre - crossing - 0.5) + crossing + 0.5;
        if (settled)
            break;
    }

    Eye eye;
    eye.crossing_phase_ui = crossing;
    eye.latency_ui = centre - 0.5;

    const auto [first_compared, last_compared] = covered_bits(wave, bits, setup, centre);
    double lowest_one = std::numeric_limits<double>::infinity();
    double highest_zero = -std::numeric_limits<double>::infinity();
    for (long k = first_compared; k <= last_compared; ++k) {
        const double v = wave.at(setup.first + (k + centre) * ui);
        if (bits[k])
            lowest_one = std::min(lowest_one, v);
        else
            highest_zero = std::max(highest_zero, v);
        eye.bit_errors += (v > 0) != (bits[k] == 1);
        ++eye.bits_compared;
    }
    if (std::isinf(lowest_one) || std::isinf(highest_zero))
        throw std::runtime_error("the compared bits need at least one 1 and one 0");
    eye.height_mv = 1e3 * (lowest_one - highest_zero);

    // horizontal opening at zero volts around the eye centre: every compared bit on its own side
    const auto open_at = [&](double offset) {
        for (long k = first_compared; k <= last_compared; ++k) {
            const double t = setup.first + (k + centre + offset) * ui;
            if (t >= wave.time.front() && t <= wave.time.back() && (wave.at(t) > 0) != (bits[k] == 1))
                return false;
        }
        return true;
    };
    const auto edge_of_opening = [&](double direction) {
        const int steps = 256;
        double inside = 0;
        double outside = 0;
        for (int step = 1; step <= steps; ++step) {
            outside = direction * step / static_cast<double>(steps);
            if (!open_at(outside))
                break;
            inside = outside;
        }
        for (int halving = 0; halving < 40 && open_at(outside) == false; ++halving) {
            const double middle = 0.5 * (inside + outside);
            (open_at(middle) ? inside : outside) = middle;
        }
        return inside;
    };
    eye.width_ui = open_at(0) ? edge_of_opening(1) - edge_of_opening(-1) : 0;
    return eye;
}

}
