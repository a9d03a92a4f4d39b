#include "plant.hpp"

#include <cmath>
#include <stdexcept>
#include <string>
#include <utility>

namespace model {

namespace {

void require(bool condition, const std::string &what)
{
    if (!condition)
        throw std::invalid_argument(what);
}

}

Corrector::Corrector(std::vector<int> codes_in, std::vector<double> duties_in)
    : codes(std::move(codes_in)), duties(std::move(duties_in))
{
    require(codes.size() >= 2, "corrector table needs at least two codes");
    require(codes.size() == duties.size(), "corrector table has unequal columns");
    for (std::size_t i = 0; i < codes.size(); ++i) {
        require(codes[i] >= 0 && codes[i] <= 255, "corrector code outside 0..255");
        require(std::isfinite(duties[i]) && duties[i] > 0.0 && duties[i] < 1.0,
                "corrector duty outside (0, 1)");
        if (i > 0) {
            require(codes[i] > codes[i - 1], "corrector codes not rising");
            require(duties[i] > duties[i - 1], "corrector duty not rising with code");
        }
    }
}

Corrector Corrector::parametric(double duty_code0, double duty_code255, double curvature)
{
    require(std::isfinite(curvature) && std::fabs(curvature) < 1.0,
            "corrector curvature outside (-1, 1)");
    std::vector<int> codes;
    std::vector<double> duties;
    for (int code = 0; code <= 255; ++code) {
        double x = code / 255.0;
        codes.push_back(code);
        duties.push_back(duty_code0 + (duty_code255 - duty_code0) * (x + curvature * x * (1.0 - x)));
    }
    return Corrector(codes, duties);
}

double Corrector::duty(int code) const
{
    if (code < codes.front() || code > codes.back())
        throw std::out_of_range("code " + std::to_string(code) + " outside the corrector table");
    std::size_t upper = 1;
    while (codes[upper] < code)
        ++upper;
    double fraction = double(code - codes[upper - 1]) / double(codes[upper] - codes[upper - 1]);
    return duties[upper - 1] + fraction * (duties[upper] - duties[upper - 1]);
}

int Corrector::code_nearest_half() const
{
    int best = codes.front();
    for (int code : codes)
        if (std::fabs(duty(code) - 0.5) < std::fabs(duty(best) - 0.5))
            best = code;
    return best;
}

void Detector::check() const
{
    require(std::isfinite(tau1_s) && tau1_s > 0.0, "detector tau1_s must be positive");
    require(std::isfinite(tau2_s) && tau2_s > 0.0, "detector tau2_s must be positive");
    require(std::isfinite(ripple_v), "detector ripple_v not finite");
    require(std::isfinite(offset_v[0]) && std::isfinite(offset_v[1]), "detector offset_v not finite");
    require(std::isfinite(vdd) && vdd > 0.0, "detector vdd must be positive");
}

void Detector::settle(double duty)
{
    check();
    require(std::isfinite(duty) && duty > 0.0 && duty < 1.0, "duty outside (0, 1)");
    first_v = second_v = (2.0 * duty - 1.0) * vdd;
}

void Detector::advance(double duty, double dt_s)
{
    check();
    require(std::isfinite(duty) && duty > 0.0 && duty < 1.0, "duty outside (0, 1)");
    require(std::isfinite(dt_s) && dt_s >= 0.0, "time step must not be negative");

    // for a held input u: first = u + e1 exp(-t/tau1), and the second pole adds
    // e1 tau1 / (tau1 - tau2) (exp(-t/tau1) - exp(-t/tau2)) to its own decay
    double input = (2.0 * duty - 1.0) * vdd;
    double first_error = first_v - input;
    double second_error = second_v - input;
    double decay1 = std::exp(-dt_s / tau1_s);
    double decay2 = std::exp(-dt_s / tau2_s);

    double coupling;
    if (std::fabs(tau1_s - tau2_s) < 1e-6 * tau1_s)
        coupling = dt_s / tau1_s * decay1;
    else
        coupling = tau1_s / (tau1_s - tau2_s) * (decay1 - decay2);

    first_v = input + first_error * decay1;
    second_v = input + second_error * decay2 + first_error * coupling;
}

double Detector::strobed_v() const
{
    return second_v + ripple_v;
}

bool Detector::compare(bool swap) const
{
    check();
    double input = swap ? -strobed_v() : strobed_v();
    return input + offset_v[swap ? 1 : 0] > 0.0;
}

void Startup::check() const
{
    require(never || (std::isfinite(delay_s) && delay_s >= 0.0), "start-up delay must not be negative");
}

bool Startup::bias_ok(bool en, double since_en_s) const
{
    check();
    return en && !never && since_en_s >= delay_s;
}

}
