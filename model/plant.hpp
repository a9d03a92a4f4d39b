#pragma once

#include <vector>

namespace model {

// ckp duty against the corrector's code, linear between measured codes
struct Corrector {
    std::vector<int> codes;
    std::vector<double> duties;

    // codes strictly rising within 0..255, duties strictly rising within (0, 1)
    Corrector(std::vector<int> codes, std::vector<double> duties);

    // every code from duty_code0 at code 0 to duty_code255 at code 255; curvature
    // bows the line by curvature * x * (1 - x) of the span, |curvature| < 1
    static Corrector parametric(double duty_code0, double duty_code255, double curvature);

    // throws std::out_of_range for a code outside the measured codes
    double duty(int code) const;

    // the measured code whose duty lies nearest 50%
    int code_nearest_half() const;
};

// two real poles acting on (2 * duty - 1) * vdd; the comparator adds offset_v[swap]
// to its input, which is the filtered difference with swap low and its negative
// with swap high, and det_out is high when that sum is positive
struct Detector {
    double tau1_s = 8e-9;
    double tau2_s = 8e-9;
    double ripple_v = 0.3e-3;
    double offset_v[2] = {3e-3, -2e-3};
    double vdd = 1.2;

    double first_v = 0.0;
    double second_v = 0.0;

    // throws std::invalid_argument for a parameter that is not finite or out of range
    void check() const;

    // both poles at their steady state for this duty
    void settle(double duty);

    // exact response to a duty held for dt_s
    void advance(double duty, double dt_s);

    // the filter's output and the ripple at the strobe phase, both of which the swap inverts
    double strobed_v() const;

    bool compare(bool swap) const;
};

// bias_ok rises delay_s after en, or never
struct Startup {
    double delay_s = 1.5e-6;
    bool never = false;

    void check() const;
    bool bias_ok(bool en, double since_en_s) const;
};

}
