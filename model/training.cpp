#include "training.hpp"

#include "Vtx_logic.h"
#include "verilated.h"

#include <algorithm>
#include <cstdint>
#include <stdexcept>

namespace model {

namespace {

constexpr int64_t clk312_half_ps = 1600;
constexpr int64_t reg_clk_half_ps = 9700;

constexpr int address_ctrl = 0;
constexpr int address_ffe = 1;
constexpr int address_status = 3;
constexpr int address_dcc_result = 4;

constexpr int ctrl_enable = 1;
constexpr int ctrl_prbs = 2;

constexpr int status_cal_done = 1 << 2;
constexpr int status_cal_timeout = 1 << 3;
constexpr int status_cal_saturated = 1 << 4;
constexpr int status_bias_timeout = 1 << 5;

}

struct LogicLane::State {
    Corrector corrector;
    Detector detector;
    Startup startup;
    VerilatedContext context;
    std::unique_ptr<Vtx_logic> top;

    int64_t now_ps = 0;
    int64_t next312_ps = clk312_half_ps;
    int64_t next_reg_ps = reg_clk_half_ps / 2;
    long rising312 = 0;
    int64_t en_rise_ps = -1;
    bool last_en = false;
    bool last_strobe = false;
    bool result_pending = false;
    bool result = false;
    std::vector<int> strobed_codes;

    State(const Corrector& corrector_in, const Detector& detector_in, const Startup& startup_in)
        : corrector(corrector_in), detector(detector_in), startup(startup_in)
    {
        detector.check();
        startup.check();
        context.randReset(2);
        context.randSeed(1);
        top.reset(new Vtx_logic(&context));
        top->clk312 = 0;
        top->reg_clk = 0;
        top->rst_n = 0;
        top->reg_addr = 0;
        top->reg_write = 0;
        top->reg_wdata = 0;
        top->word = 0;
        top->bias_ok = 0;
        top->det_out = 0;
        top->eval();
        detector.settle(corrector.duty(top->dcc_code));
    }

    // the corrector's duty at the code held since the last event, and bias_ok from en
    void advance_plant(int64_t t)
    {
        if (t > now_ps) {
            detector.advance(corrector.duty(top->dcc_code), (t - now_ps) * 1e-12);
            now_ps = t;
        }
        const bool en = top->en;
        top->bias_ok = startup.bias_ok(en, en && en_rise_ps >= 0 ? (now_ps - en_rise_ps) * 1e-12 : 0.0);
    }

    void step()
    {
        const int64_t t = std::min(next312_ps, next_reg_ps);
        advance_plant(t);
        if (t == next312_ps) {
            top->clk312 = !top->clk312;
            top->eval();
            if (top->clk312)
                rising312_edge();
            else if (result_pending) {
                // the comparator's output settles within half a period of its strobe
                top->det_out = result;
                result_pending = false;
                top->eval();
            }
            next312_ps += clk312_half_ps;
        }
        if (t == next_reg_ps) {
            top->reg_clk = !top->reg_clk;
            top->eval();
            next_reg_ps += reg_clk_half_ps;
        }
    }

    void rising312_edge()
    {
        ++rising312;
        const bool strobe = top->det_strobe;
        if (strobe && !last_strobe) {
            strobed_codes.push_back(top->dcc_code);
            result = detector.compare(top->det_swap);
            result_pending = true;
        }
        last_strobe = strobe;

        const bool en = top->en;
        if (en && !last_en)
            en_rise_ps = now_ps;
        last_en = en;
    }

    void cycles312(long count)
    {
        const long target = rising312 + count;
        while (rising312 < target)
            step();
    }

    void to_reg_edge(bool rising)
    {
        bool was = top->reg_clk;
        for (;;) {
            step();
            const bool is = top->reg_clk;
            if (is != was && is == rising)
                return;
            was = is;
        }
    }

    void write(int address, int data)
    {
        to_reg_edge(false);
        top->reg_addr = address;
        top->reg_wdata = data;
        top->reg_write = 1;
        top->eval();
        to_reg_edge(true);
        to_reg_edge(false);
        top->reg_write = 0;
        top->eval();
    }

    int read(int address)
    {
        to_reg_edge(false);
        top->reg_addr = address;
        top->eval();
        to_reg_edge(true);
        return top->reg_rdata;
    }
};

LogicLane::LogicLane(const Corrector& corrector, const Detector& detector, const Startup& startup)
    : state(new State(corrector, detector, startup))
{
}

LogicLane::~LogicLane()
{
    state->top->final();
}

Calibration LogicLane::calibrate(long max_cycles)
{
    auto& lane = *state;
    lane.cycles312(8);
    lane.top->rst_n = 1;
    lane.top->eval();
    lane.cycles312(8);

    lane.write(address_ctrl, ctrl_enable | ctrl_prbs);
    const int64_t enabled_ps = lane.now_ps;
    const long limit = lane.rising312 + max_cycles;

    Calibration calibration;
    while (lane.rising312 < limit) {
        lane.cycles312(64);
        calibration.status = lane.read(address_status);
        if (calibration.status & (status_cal_done | status_cal_timeout | status_bias_timeout)) {
            calibration.ended = true;
            break;
        }
    }
    calibration.time_s = (lane.now_ps - enabled_ps) * 1e-12;

    // the result register crosses to reg_clk through its own synchroniser
    for (int i = 0; i < 4; ++i)
        lane.read(address_status);
    calibration.status = lane.read(address_status);
    calibration.result_code = lane.read(address_dcc_result);
    calibration.applied_code = lane.top->dcc_code;
    calibration.done = calibration.status & status_cal_done;
    calibration.timeout = calibration.status & status_cal_timeout;
    calibration.saturated = calibration.status & status_cal_saturated;
    calibration.bias_timeout = calibration.status & status_bias_timeout;
    calibration.strobed_codes = lane.strobed_codes;
    return calibration;
}

int LogicLane::set_ffe(int code)
{
    auto& lane = *state;
    lane.write(address_ffe, code);
    for (int i = 0; i < 4; ++i)
        lane.read(address_ffe);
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
