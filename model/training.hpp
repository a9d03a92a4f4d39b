#pragma once

#include "plant.hpp"

#include <memory>
#include <vector>

namespace model {

struct Calibration {
    bool ended = false;
    bool done = false;
    bool timeout = false;
    bool saturated = false;
    bool bias_timeout = false;
    int status = 0;
    int result_code = 0;
    int applied_code = 0;
    double time_s = 0;
    std::vector<int> strobed_codes;
};

// the Verilated tx_logic with its duty loop closed around the corrector and detector, and bias_ok from the
// start-up; clk312 and the host's reg_clk run from one time base in ps
class LogicLane {
public:
    LogicLane(const Corrector& corrector, const Detector& detector, const Startup& startup);
    ~LogicLane();

    // reset, enable with PRBS on, and wait at most max_cycles of clk312 for the status to show an end
    Calibration calibrate(long max_cycles);

    // writes the FFE register and returns the segment selects once they follow it
    int set_ffe(int code);

    // count bits of the PRBS that the logic hands the 8:4 stage, b0 first
    std::vector<int> prbs_bits(long count);

private:
    struct State;
    std::unique_ptr<State> state;
};

}
