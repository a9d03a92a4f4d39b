#include "link.hpp"
#include "text.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace model {

namespace {

EdgeResponse column(const std::vector<std::vector<double>>& rows, size_t index)
{
    EdgeResponse response;
    response.start = rows.front()[0];
    response.step = (rows.back()[0] - rows.front()[0]) / (rows.size() - 1);
    for (const auto& row : rows)
        response.value.push_back(row[index]);
    return response;
}

}

double EdgeResponse::at(double t) const
{
    if (t < start)
        return 0;
    const double position = (t - start) / step;
    const size_t i = static_cast<size_t>(position);
    if (i + 1 >= value.size())
        return value.back();
    const double weight = position - i;
    return value[i] + weight * (value[i + 1] - value[i]);
}

DriverResponses read_responses(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open the edge responses");

    const std::vector<std::string> names = {"time", "main_rise", "main_fall", "post_rise", "post_fall"};
    std::map<std::string, double> levels;
    std::vector<std::vector<double>> rows;
    bool header = false;
    long line_number = 0;
    for (std::string line; std::getline(file, line);) {
        ++line_number;
        const auto tokens = split(line);
        if (tokens.empty())
            continue;

        if (!header) {
            if (tokens == names) {
                header = true;
                continue;
            }
            double number;
            if (tokens.size() != 2 || !parse_finite(tokens[1], number))
                throw failure(path, line_number, "expected 'name value' or the column names");
            if (tokens[0] != "units" && tokens[0] != "main_low_v" && tokens[0] != "post_low_v")
                throw failure(path, line_number, "unknown name '" + tokens[0] + "'");
            if (!levels.emplace(tokens[0], number).second)
                throw failure(path, line_number, "'" + tokens[0] + "' is given twice");
            continue;
        }

        if (tokens.size() != names.size())
            throw failure(path, line_number, std::to_string(tokens.size()) + " columns where 5 were expected");
        std::vector<double> row(tokens.size());
        for (size_t i = 0; i < tokens.size(); ++i)
            if (!parse_finite(tokens[i], row[i]))
                throw failure(path, line_number, "'" + tokens[i] + "' is not a finite number");
        if (!rows.empty() && row[0] <= rows.back()[0])
            throw failure(path, line_number, "time does not increase");
        rows.push_back(row);
    }
    if (file.bad())
        throw std::runtime_error(path + ": read error");
    if (!header)
        throw std::runtime_error(path + ": no column names");
    for (const char* name : {"units", "main_low_v", "post_low_v"})
        if (!levels.count(name))
            throw std::runtime_error(path + ": '" + name + "' is missing");
    if (rows.size() < 3)
        throw std::runtime_error(path + ": fewer than three rows");

    // a uniform grid, so the superposition can index it
    const double step = (rows.back()[0] - rows.front()[0]) / (rows.size() - 1);
    for (size_t i = 1; i < rows.size(); ++i)
        if (std::fabs(rows[i][0] - rows[i - 1][0] - step) > 1e-3 * step)
            throw std::runtime_error(path + ": the time step is not uniform at row " + std::to_string(i + 1));

    DriverResponses responses;
    const double units = levels["units"];
    if (units < 1 || units != std::floor(units))
        throw std::runtime_error(path + ": units must be a whole number of at least 1");
    responses.units = static_cast<int>(units);
    responses.main_low = levels["main_low_v"];
    responses.post_low = levels["post_low_v"];
    responses.main_rise = column(rows, 1);
    responses.main_fall = column(rows, 2);
    responses.post_rise = column(rows, 3);
    responses.post_fall = column(rows, 4);

    // a rise and a fall must end on opposite values, or a long run drifts
    const auto opposite = [](const EdgeResponse& rise, const EdgeResponse& fall) {
        const double a = rise.value.back();
        const double b = fall.value.back();
        return std::fabs(a + b) <= 1e-3 * std::max(std::fabs(a), std::fabs(b));
    };
    if (!opposite(responses.main_rise, responses.main_fall) || !opposite(responses.post_rise, responses.post_fall))
        throw std::runtime_error(path + ": a rising and a falling response do not end on opposite values");
    return responses;
}

std::map<std::string, std::vector<double>> read_parameters(const std::string& path,
                                                           const std::vector<std::string>& required)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open the parameters");

    const std::set<std::string> known(required.begin(), required.end());
    std::map<std::string, std::vector<double>> parameters;
    long line_number = 0;
    for (std::string line; std::getline(file, line);) {
        ++line_number;
        const auto tokens = split(line);
        if (tokens.empty())
            continue;
        if (!known.count(tokens[0]))
            throw failure(path, line_number, "unknown name '" + tokens[0] + "'");
        if (parameters.count(tokens[0]))
            throw failure(path, line_number, "'" + tokens[0] + "' is given twice");
        if (tokens.size() < 2)
            throw failure(path, line_number, "'" + tokens[0] + "' has no value");
        std::vector<double> values(tokens.size() - 1);
        for (size_t i = 1; i < tokens.size(); ++i)
            if (!parse_finite(tokens[i], values[i - 1]))
                throw failure(path, line_number, "'" + tokens[i] + "' is not a finite number");
        parameters[tokens[0]] = values;
    }
    if (file.bad())
        throw std::runtime_error(path + ": read error");
    for (const auto& name : required)
        if (!parameters.count(name))
            throw std::runtime_error(path + ": '" + name + "' is missing");
    return parameters;
}

double bit_start(long k, const LinkSetup& setup)
{
    const double odd_delay = (1 - 2 * setup.duty) * setup.ui + 0.5 * setup.path_even_odd;
    return setup.first + k * setup.ui + (k % 2 ? odd_delay : 0);
}

double even_odd(const LinkSetup& setup)
{
    return 2 * (1 - 2 * setup.duty) * setup.ui + setup.path_even_odd;
}

Waveform far_end(const DriverResponses& responses, const std::vector<int>& bits, const LinkSetup& setup)
{
    if (bits.empty())
        throw std::runtime_error("no bits");
    if (!(setup.ui > 0 && setup.grid > 0 && setup.tail >= 0 && std::isfinite(setup.first)))
        throw std::runtime_error("the unit interval and grid must be positive and the tail not negative");
    if (!(setup.duty > 0.25 && setup.duty < 0.75))
        throw std::runtime_error("a ckp duty outside 25 to 75% leaves no unit interval");
    if (setup.ffe_code < 0 || setup.ffe_code > responses.units)
        throw std::runtime_error("the ffe code must lie between 0 and the number of units");
    for (int bit : bits)
        if (bit != 0 && bit != 1)
            throw std::runtime_error("a bit other than 0 or 1");

    const long n = bits.size();
    const double h = setup.grid;
    const double t0 = setup.first - 2 * setup.ui;
    const long points = static_cast<long>(std::floor((bit_start(n, setup) + setup.tail - t0) / h)) + 1;
    const double main_units = responses.units - setup.ffe_code;
    const double post_units = setup.ffe_code;

    std::vector<double> value(points, main_units * responses.main_low + post_units * responses.post_low);
    std::vector<double> held(points + 1, 0);

    // Edges fall at few phases of the grid (two with an uneven duty), so each response is sampled once a phase
    // and then added without interpolation.
    std::map<std::pair<const EdgeResponse*, long>, std::vector<double>> sampled;
    const auto add = [&](const EdgeResponse& response, double weight, double t_edge) {
        if (weight == 0)
            return;
        const double position = (t_edge + response.start - t0) / h;
        const long j_first = static_cast<long>(std::ceil(position));
        const long phase = std::lround((j_first - position) * 1e6);
        auto& samples = sampled[{&response, phase}];
        if (samples.empty()) {
            const double offset = response.start + phase * 1e-6 * h;
            for (long i = 0; offset + i * h <= response.end(); ++i)
                samples.push_back(response.at(offset + i * h));
        }
        const long count = std::min(static_cast<long>(samples.size()), points - j_first);
        for (long i = std::max(0L, -j_first); i < count; ++i)
            value[j_first + i] += weight * samples[i];
        const long j_held = j_first + static_cast<long>(samples.size());
        if (j_held < points)
            held[std::max(0L, j_held)] += weight * response.value.back();
    };

    // main changes at the start of bit k, post at the same edge from bit k - 2 to bit k - 1
    for (long k = 0; k <= n; ++k) {
        const double t = bit_start(k, setup);
        const int main_before = k >= 1 ? bits[k - 1] : 0;
        const int post_before = k >= 2 ? bits[k - 2] : 0;
        if (k < n && bits[k] != main_before)
            add(bits[k] ? responses.main_rise : responses.main_fall, main_units, t);
        if (main_before != post_before)
            add(main_before ? responses.post_rise : responses.post_fall, post_units, t);
    }

    Waveform wave;
    wave.time.resize(points);
    wave.value.resize(points);
    double level = 0;
    for (long j = 0; j < points; ++j) {
        level += held[j];
        wave.time[j] = t0 + j * h;
        wave.value[j] = value[j] + level;
    }
    return wave;
}

long largest(const std::vector<double>& values)
{
    if (values.empty())
        throw std::runtime_error("nothing to choose from");
    for (double value : values)
        if (!std::isfinite(value))
            throw std::runtime_error("a value that is not finite");
    return std::max_element(values.begin(), values.end()) - values.begin();
}

std::vector<int> prbs7(long count, unsigned state)
{
    std::vector<int> bits;
    for (long i = 0; i < count; ++i) {
        const unsigned bit = ((state >> 6) ^ (state >> 5)) & 1;
        state = ((state << 1) | bit) & 0x7f;
        bits.push_back(bit);
    }
    return bits;
}

}
