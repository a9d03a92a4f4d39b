#include "training.hpp"

#include "Vtx_logic.h"
#include "logic_port.hpp"

namespace model {

namespace {

constexpr int64_t reg_clk_half_ps = 9700;

}

struct LogicLane::State : LogicPort<Vtx_logic> {
    State(const Corrector& corrector, const Detector& detector, const Startup& startup)
        : LogicPort<Vtx_logic>(reg_clk_half_ps, PowerUp::random, detector, startup,
                               [corrector](int code) { return corrector.duty(code); })
    {
    }
};

LogicLane::LogicLane(const Corrector& corrector, const Detector& detector, const Startup& startup)
    : state(new State(corrector, detector, startup))
{
}

LogicLane::~LogicLane() = default;

Calibration LogicLane::calibrate(long max_cycles)
{
    const CalibrationEnd end = state->calibrate(ENABLE | PRBS_ENABLE, max_cycles);
    Calibration calibration;
    calibration.ended = end.ended;
    calibration.status = end.status;
    calibration.result_code = end.result_code;
    calibration.applied_code = end.applied_code;
    calibration.time_s = end.time_s;
    calibration.done = end.status & CAL_DONE;
    calibration.timeout = end.status & CAL_TIMEOUT;
    calibration.saturated = end.status & CAL_SATURATED;
    calibration.bias_timeout = end.status & BIAS_TIMEOUT;
    calibration.strobed_codes = state->strobed_codes;
    return calibration;
}

int LogicLane::set_ffe(int code)
{
    auto& lane = *state;
    lane.write(FFE, code);
    for (int i = 0; i < 4; ++i)
        lane.read(FFE);
    lane.cycles312(16);
    return lane.top->ffe_sel;
}

std::vector<int> LogicLane::prbs_bits(long count)
{
    auto& lane = *state;
    std::vector<int> bits;
    bits.reserve(count + 8);
    while (static_cast<long>(bits.size()) < count) {
        // one byte a cycle, as the 8:4 stage captures it on the falling edge of clk312
        lane.cycles312(1);
        const int byte = lane.top->lane_byte;
        for (int bit = 0; bit < 8; ++bit)
            bits.push_back((byte >> bit) & 1);
    }
    bits.resize(count);
    return bits;
}

}
