#pragma once

#include "plant.hpp"

#include <functional>
#include <memory>
#include <vector>

namespace duty {

struct Search {
    bool done = false;
    bool timeout = false;
    bool saturated = false;
    int status = 0;
    int applied_code = -1;
    int flip_code[2] = {-1, -1};
    std::vector<int> strobed_codes;
};

// the Verilated tx_logic whose duty loop is closed around the detector model, with the duty of
// each code it drives taken from duty_of (which may simulate the corrector)
class Loop {
public:
    Loop(const model::Detector &detector, const model::Startup &startup, std::function<double(int)> duty_of);
    ~Loop();

    // reset, enable, and at most max_cycles of clk312 for the calibration to end
    Search calibrate(long max_cycles);

private:
    struct State;
    std::unique_ptr<State> state;
};

}
