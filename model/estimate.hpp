#pragma once

#include "link.hpp"

namespace model {

struct StatisticalSetup {
    double ui = 400e-12;
    double duty = 0.5;
    double path_even_odd = 0;
    int ffe_code = 0;
    double random_jitter = 1e-12;
    double noise = 0.5e-3;
    double error_rate = 1e-12;
    long phase_steps = 32;
    double voltage_step = 25e-6;
};

struct StatisticalEye {
    double height_mv = 0;
    double worst_case_height_mv = 0;
    double phase_ui = 0;
    double sigma_mv = 0;
    long taps = 0;
};

// probability that a standard normal variable exceeds x, and its inverse
double gaussian_tail(double x);
double tail_quantile(double probability);

// Eye height at the error rate from the linear pulse response (the mean of each unit's rising and negated
// falling response): the distribution of the intersymbol interference of independent equiprobable bits by
// convolution, then Gaussian noise. Each edge of both taps moves by the random jitter, independently, and every
// bit boundary is taken to carry an edge on both taps with the worse sign. The sampling clock runs at the unit
// interval; both parities of the cursor share one phase, which is chosen for the largest height.
StatisticalEye statistical_eye(const DriverResponses& responses, const StatisticalSetup& setup);

}
