#include "waveform.hpp"
#include "text.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace model {

namespace {

// set wr_vecnames: "time v(a)", or "time v(a) time v(b)", or with wr_singlescale "time v(a) v(b)"
bool is_ngspice_header(const std::vector<std::string>& names)
{
    if (names.size() < 2 || names[0] != "time")
        return false;
    double number;
    for (const auto& name : names)
        if (parse_number(name, number))
            return false;
    return true;
}

}

double Waveform::at(double t) const
{
    if (t <= time.front())
        return value.front();
    if (t >= time.back())
        return value.back();

    // a first guess from even spacing, which holds on the link model's own grid
    size_t i = static_cast<size_t>((t - time.front()) / (time.back() - time.front()) * (time.size() - 1)) + 1;
    if (!(i < time.size() && time[i - 1] <= t && t < time[i]))
        i = std::upper_bound(time.begin(), time.end(), t) - time.begin();
    const double weight = (t - time[i - 1]) / (time[i] - time[i - 1]);
    return value[i - 1] + weight * (value[i] - value[i - 1]);
}

Waveform read_waveform(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open the waveform");

    Waveform wave;
    std::vector<std::string> header;
    size_t columns = 0;
    long line_number = 0;
    for (std::string line; std::getline(file, line);) {
        ++line_number;
        const auto tokens = split(line);
        if (tokens.empty())
            continue;

        if (columns == 0 && header.empty() && is_ngspice_header(tokens)) {
            header = tokens;
            continue;
        }

        std::vector<double> row(tokens.size());
        for (size_t i = 0; i < tokens.size(); ++i)
            if (!parse_number(tokens[i], row[i]))
                throw failure(path, line_number, "'" + tokens[i] + "' is not a number");
        if (columns == 0)
            columns = row.size();
        if (row.size() < 2)
            throw failure(path, line_number, "a row needs a time and a value");
        if (row.size() != columns)
            throw failure(path, line_number, std::to_string(row.size()) + " columns where the first row has " +
                                                 std::to_string(columns));
        if (!header.empty() && header.size() != columns)
            throw failure(path, line_number, "the header names " + std::to_string(header.size()) +
                                                 " columns and the rows hold " + std::to_string(columns));

        const double t = row[0];
        const double v = row[1];
        if (!std::isfinite(t) || !std::isfinite(v))
            throw failure(path, line_number, "time or value is not finite");
        if (!wave.time.empty() && t <= wave.time.back())
            throw failure(path, line_number, "time does not increase");
        wave.time.push_back(t);
        wave.value.push_back(v);
    }
    if (file.bad())
        throw std::runtime_error(path + ": read error");
    if (wave.time.empty())
        throw std::runtime_error(path + ": no rows");
    return wave;
}

std::vector<int> read_bits(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open the bits");

    std::vector<int> bits;
    long line_number = 1;
    for (char c; file.get(c);) {
        if (c == '0' || c == '1')
            bits.push_back(c - '0');
        else if (!std::isspace(static_cast<unsigned char>(c)))
            throw failure(path, line_number, "a character other than 0, 1 or whitespace");
        if (c == '\n')
            ++line_number;
    }
    if (file.bad())
        throw std::runtime_error(path + ": read error");
    if (bits.empty())
        throw std::runtime_error(path + ": no bits");
    return bits;
}

}
