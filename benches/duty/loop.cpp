#include "loop.hpp"

#include "Vtx_logic.h"
#include "verilated.h"

#include <algorithm>
#include <cstdint>
#include <stdexcept>

namespace duty {

namespace {

constexpr int64_t clk312_half_ps = 1600;
constexpr int64_t reg_clk_half_ps = 9700;

constexpr int address_ctrl = 0;
constexpr int address_status = 3;
constexpr int address_dcc_result = 4;
constexpr int ctrl_enable = 1;
constexpr int status_cal_done = 1 << 2;
constexpr int status_cal_timeout = 1 << 3;
constexpr int status_cal_saturated = 1 << 4;
constexpr int status_bias_timeout = 1 << 5;

}

struct Loop::State {
    model::Detector detector;
    model::Startup startup;
    std::function<double(int)> duty_of;
    VerilatedContext context;
    std::unique_ptr<Vtx_logic> top;

    int64_t now_ps = 0;
    int64_t next312_ps = clk312_half_ps;
    int64_t next_reg_ps = reg_clk_half_ps / 2;
    long rising312 = 0;
    int64_t en_rise_ps = -1;
    bool last_en = false;
    bool last_strobe = false;
    bool pending = false;
    bool decision = false;

    // the binary search of each order, followed strobe by strobe
    int result[2] = {0, 0};
    int strobes[2] = {0, 0};
    std::vector<int> strobed_codes;

    State(const model::Detector &detector_in, const model::Startup &startup_in, std::function<double(int)> duty_in)
        : detector(detector_in), startup(startup_in), duty_of(std::move(duty_in))
    {
        detector.check();
        startup.check();
        context.randReset(2);
        context.randSeed(1);
        top.reset(new Vtx_logic(&context));
        // rst_n falls once, so the asynchronous resets load the reset code before any duty is asked for
        top->clk312 = 0;
        top->reg_clk = 0;
        top->rst_n = 1;
        top->eval();
        top->rst_n = 0;
        top->reg_addr = 0;
        top->reg_write = 0;
        top->reg_wdata = 0;
        top->word = 0;
        top->bias_ok = 0;
        top->det_out = 0;
        top->eval();
        detector.settle(duty_of(top->dcc_code));
    }

    void advance_plant(int64_t t)
    {
        if (t > now_ps) {
            detector.advance(duty_of(top->dcc_code), double(t - now_ps) * 1e-12);
            now_ps = t;
        }
        bool en = top->en;
        top->bias_ok = startup.bias_ok(en, en && en_rise_ps >= 0 ? double(now_ps - en_rise_ps) * 1e-12 : 0.0);
    }

    void step()
    {
        int64_t t = std::min(next312_ps, next_reg_ps);
        advance_plant(t);
        if (t == next312_ps) {
            top->clk312 = !top->clk312;
            top->eval();
            if (top->clk312)
                rising_edge();
            else if (pending) {
                top->det_out = decision;
                pending = false;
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

    void rising_edge()
    {
        ++rising312;
        bool strobe = top->det_strobe;
        if (strobe && !last_strobe) {
            int code = top->dcc_code;
            int order = top->det_swap ? 1 : 0;
            strobed_codes.push_back(code);
            decision = detector.compare(order == 1);
            pending = true;

            // a kept bit stays in the result, a dropped one is the code's lowest set bit
            bool keep = order == 1 ? decision : !decision;
            result[order] = keep ? code : code & (code - 1);
            ++strobes[order];
        }
        last_strobe = strobe;

        bool en = top->en;
        if (en && !last_en)
            en_rise_ps = now_ps;
        last_en = en;
    }

    void cycles312(long count)
    {
        long target = rising312 + count;
        while (rising312 < target)
            step();
    }

    void to_reg_edge(bool rising)
    {
        bool was = top->reg_clk;
        for (int guard = 0; guard < 64; ++guard) {
            step();
            bool is = top->reg_clk;
            if (is != was && is == rising)
                return;
            was = is;
        }
        throw std::logic_error("reg_clk edge not reached");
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

Loop::Loop(const model::Detector &detector, const model::Startup &startup, std::function<double(int)> duty_of)
    : state(new State(detector, startup, std::move(duty_of)))
{
}

Loop::~Loop() { state->top->final(); }

Search Loop::calibrate(long max_cycles)
{
    auto &lane = *state;
    lane.cycles312(8);
    lane.top->rst_n = 1;
    lane.top->eval();
    lane.cycles312(8);
    lane.write(address_ctrl, ctrl_enable);

    Search search;
    long limit = lane.rising312 + max_cycles;
    while (lane.rising312 < limit) {
        lane.cycles312(64);
        search.status = lane.read(address_status);
        if (search.status & (status_cal_done | status_cal_timeout | status_bias_timeout))
            break;
    }

    // the result crosses to reg_clk through its own synchroniser
    for (int i = 0; i < 4; ++i)
        lane.read(address_status);
    search.status = lane.read(address_status);
    int result_code = lane.read(address_dcc_result);
    search.applied_code = lane.top->dcc_code;
    if (result_code != search.applied_code)
        throw std::runtime_error("DCC_RESULT differs from the applied code");
    search.done = search.status & status_cal_done;
    search.timeout = search.status & (status_cal_timeout | status_bias_timeout);
    search.saturated = search.status & status_cal_saturated;
    for (int order = 0; order < 2; ++order)
        search.flip_code[order] = lane.strobes[order] == 8 ? lane.result[order] : -1;
    search.strobed_codes = lane.strobed_codes;
    return search;
}

}
