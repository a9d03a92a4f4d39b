#pragma once

#include "waveform.hpp"

#include <map>
#include <string>
#include <vector>

namespace model {

// far-end response of one bridge unit to one edge of its data, against time since the edge crosses vdd / 2 at
// the driver's input; held at its last value after the end
struct EdgeResponse {
    double start = 0;
    double step = 0;
    std::vector<double> value;

    double at(double t) const;
    double end() const { return start + step * (value.size() - 1); }
};

// per unit: main and post-cursor data, rising and falling; levels with the data low and settled
struct DriverResponses {
    int units = 0;
    double main_low = 0;
    double post_low = 0;
    EdgeResponse main_rise;
    EdgeResponse main_fall;
    EdgeResponse post_rise;
    EdgeResponse post_fall;
};

// throws std::runtime_error on a missing, garbled or inconsistent file
DriverResponses read_responses(const std::string& path);

// 'name value ...' lines; every name in required must be present, and no other
std::map<std::string, std::vector<double>> read_parameters(const std::string& path,
                                                           const std::vector<std::string>& required);

struct LinkSetup {
    double ui = 400e-12;
    double first = 0;
    double duty = 0.5;
    double path_even_odd = 0;
    int ffe_code = 0;
    double grid = 400e-12 / 32;
    double tail = 42 * 400e-12;
};

// start of main's bit k: even bits are sent while ckp is low, so an even ui lasts 2 * (1 - duty) * ui and an
// odd one 2 * duty * ui; path_even_odd adds to even less odd
double bit_start(long k, const LinkSetup& setup);

// even ui less odd ui
double even_odd(const LinkSetup& setup);

// the far-end differential voltage for bits sent from first, every earlier bit low; the post-cursor copy of
// bit k starts at the start of bit k + 1, and ffe_code units of the bridge carry it inverted
Waveform far_end(const DriverResponses& responses, const std::vector<int>& bits, const LinkSetup& setup);

// index of the largest value, the first of equals; throws on an empty list or a value that is not finite
long largest(const std::vector<double>& values);

std::vector<int> prbs7(long count, unsigned state = 0x7f);

}
