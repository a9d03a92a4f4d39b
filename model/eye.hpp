#pragma once

#include "waveform.hpp"

#include <vector>

namespace model {

// bit k leaves the near end at first + k * ui
struct EyeSetup {
    double ui = 0;
    double first = 0;
    long skip = 0;
    long max_latency_ui = 40;
    long phase_steps = 64;
};

struct Eye {
    long bit_errors = 0;
    long bits_compared = 0;
    double height_mv = 0;
    double width_ui = 0;
    double latency_ui = 0;
    double crossing_phase_ui = 0;
};

// times where the waveform changes sign (positive against not positive), from <= t <= to
std::vector<double> zero_crossings(const Waveform& wave, double from, double to);

// throws std::runtime_error when the waveform and bits can't be measured
Eye measure_eye(const Waveform& wave, const std::vector<int>& bits, const EyeSetup& setup);

}
