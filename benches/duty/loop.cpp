#include "loop.hpp"

#include "Vtx_logic.h"
#include "logic_port.hpp"

#include <stdexcept>

namespace duty {

namespace {

constexpr int64_t reg_clk_half_ps = 9700;

}

struct Loop::State : model::LogicPort<Vtx_logic> {
    State(const model::Detector &detector, const model::Startup &startup, std::function<double(int)> duty_of)
        : model::LogicPort<Vtx_logic>(reg_clk_half_ps, model::PowerUp::random, detector, startup, std::move(duty_of))
    {
    }

    // the binary search of each order, followed strobe by strobe
    int result[2] = {0, 0};
    int strobes_of[2] = {0, 0};

    void on_strobe(int code, bool swap, bool decision) override
    {
        // a kept bit stays in the result, a dropped one is the code's lowest set bit
        const int order = swap ? 1 : 0;
        const bool keep = swap ? decision : !decision;
        result[order] = keep ? code : code & (code - 1);
        ++strobes_of[order];
    }
};

Loop::Loop(const model::Detector &detector, const model::Startup &startup, std::function<double(int)> duty_of)
    : state(new State(detector, startup, std::move(duty_of)))
{
}

Loop::~Loop() = default;

Search Loop::calibrate(long max_cycles)
{
    auto &lane = *state;
    const model::CalibrationEnd end = lane.calibrate(model::ENABLE, max_cycles);
    if (end.result_code != end.applied_code)
        throw std::runtime_error("DCC_RESULT differs from the applied code");

    Search search;
    search.status = end.status;
    search.applied_code = end.applied_code;
    search.done = end.status & model::CAL_DONE;
    search.timeout = end.status & (model::CAL_TIMEOUT | model::BIAS_TIMEOUT);
    search.saturated = end.status & model::CAL_SATURATED;
    for (int order = 0; order < 2; ++order)
        search.flip_code[order] = lane.strobes_of[order] == 8 ? lane.result[order] : -1;
    search.strobed_codes = lane.strobed_codes;
    return search;
}

}
