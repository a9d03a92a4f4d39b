#pragma once

#include <string>
#include <vector>

namespace model {

// a voltage against strictly increasing time, linear between rows
struct Waveform {
    std::vector<double> time;
    std::vector<double> value;

    double at(double t) const;
};

// ngspice wrdata text: the first time and value pair of each row
Waveform read_waveform(const std::string& path);

// '0' and '1' in line order, whitespace ignored
std::vector<int> read_bits(const std::string& path);

}
