#pragma once

#include "plant.hpp"
#include "verilated.h"

#include <algorithm>
#include <cstdint>
#include <functional>
#include <limits>
#include <memory>
#include <stdexcept>
#include <utility>
#include <vector>

namespace model {

// register map of tx_logic
enum Address { CTRL = 0, FFE = 1, DCC = 2, STATUS = 3, DCC_RESULT = 4 };

enum Control { ENABLE = 1, PRBS_ENABLE = 2, DCC_OVERRIDE = 4 };

enum Status {
    CLK_ALIVE = 1,
    BIAS_OK = 2,
    CAL_DONE = 4,
    CAL_TIMEOUT = 8,
    CAL_SATURATED = 16,
    BIAS_TIMEOUT = 32,
};

// times in ps
constexpr int64_t clk312_half_ps = 1600;
constexpr int64_t never_ps = std::numeric_limits<int64_t>::max();

// the value every flop takes before the first reset, as Verilator's randReset sets it
enum class PowerUp { ones = 1, random = 2 };

struct CalibrationEnd {
    bool ended = false;
    int status = 0;
    int result_code = 0;
    int applied_code = 0;
    double time_s = 0;
};

// tx_logic with its duty loop closed around the detector, duty_of giving the corrector's ckp duty at each code,
// and bias_ok from the start-up; clk312 and the host's reg_clk are stepped edge by edge on one time base in ps
template <class Top>
class LogicPort {
public:
    LogicPort(int64_t reg_clk_half_ps, PowerUp power_up, const Detector &detector_in, const Startup &startup_in,
              std::function<double(int)> duty_in)
        : next_reg_ps(reg_clk_half_ps / 2), reg_half_ps(reg_clk_half_ps), detector(detector_in), startup(startup_in),
          duty_of(std::move(duty_in))
    {
        detector.check();
        startup.check();
        context.randReset(int(power_up));
        context.randSeed(1);
        top.reset(new Top(&context));

        // rst_n falls once before any clock edge, so the asynchronous resets load the reset code before any
        // duty is asked for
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

    LogicPort(const LogicPort &) = delete;
    LogicPort &operator=(const LogicPort &) = delete;

    virtual ~LogicPort() { top->final(); }

    VerilatedContext context;
    std::unique_ptr<Top> top;

    bool clk312_running = true;
    int64_t now_ps = 0;
    int64_t next312_ps = clk312_half_ps;
    int64_t next_reg_ps;
    uint64_t rising312 = 0;

    // observations
    int strobes = 0;
    std::vector<int> strobed_codes;
    int64_t first_strobe_ps = -1;
    int64_t en_rise_ps = -1;
    int64_t bias_rise_ps = -1;

    void reset(bool asserted)
    {
        top->rst_n = asserted ? 0 : 1;
        top->eval();
    }

    void step()
    {
        const int64_t edge312 = clk312_running ? next312_ps : never_ps;
        const int64_t t = std::min(edge312, next_reg_ps);
        advance_plant(t);
        if (t == edge312) {
            top->clk312 = !top->clk312;
            top->eval();
            if (top->clk312) {
                ++rising312;
                observe_rising();
            } else {
                observe_falling();
            }
            next312_ps += clk312_half_ps;
        }
        if (t == next_reg_ps) {
            top->reg_clk = !top->reg_clk;
            top->eval();
            next_reg_ps += reg_half_ps;
        }
    }

    void run_until(int64_t t)
    {
        while (std::min(clk312_running ? next312_ps : never_ps, next_reg_ps) <= t)
            step();
        advance_plant(t);
    }

    void run_ps(int64_t duration) { run_until(now_ps + duration); }

    void cycles312(uint64_t count)
    {
        if (!clk312_running)
            throw std::logic_error("clk312 is stopped");
        const uint64_t target = rising312 + count;
        while (rising312 < target)
            step();
    }

    // stop after the next edge of clk312 that leaves it at this level
    void to_clk312_level(bool high)
    {
        if (!clk312_running)
            throw std::logic_error("clk312 is stopped");
        for (int guard = 0; guard < 64; ++guard) {
            step();
            if (now_ps == next312_ps - clk312_half_ps && bool(top->clk312) == high)
                return;
        }
        throw std::logic_error("clk312 did not reach its level");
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

    // reset released, CTRL written, and STATUS polled every 64 cycles of clk312 until the calibration ends or
    // max_cycles have passed
    CalibrationEnd calibrate(int control, uint64_t max_cycles)
    {
        cycles312(8);
        reset(false);
        cycles312(8);
        write(CTRL, control);
        const int64_t enabled_ps = now_ps;
        const uint64_t limit = rising312 + max_cycles;

        CalibrationEnd end;
        while (rising312 < limit) {
            cycles312(64);
            end.status = read(STATUS);
            if (end.status & (CAL_DONE | CAL_TIMEOUT | BIAS_TIMEOUT)) {
                end.ended = true;
                break;
            }
        }
        end.time_s = (now_ps - enabled_ps) * 1e-12;

        // the result register crosses to reg_clk through its own synchroniser
        for (int i = 0; i < 4; ++i)
            read(STATUS);
        end.status = read(STATUS);
        end.result_code = read(DCC_RESULT);
        end.applied_code = top->dcc_code;
        return end;
    }

protected:
    // at each strobe, with the comparator's decision
    virtual void on_strobe(int, bool, bool) {}

    // after each edge of clk312, before the inputs set here are evaluated
    virtual void on_rising() {}
    virtual void on_falling() {}

private:
    const int64_t reg_half_ps;
    Detector detector;
    Startup startup;
    std::function<double(int)> duty_of;

    bool det_result = false;
    int64_t det_valid_ps = never_ps;
    bool last_strobe = false;
    bool last_en = false;

    // reg_clk edges are at most 13 clk312 edges apart
    void to_reg_edge(bool rising)
    {
        for (int guard = 0; guard < 64; ++guard) {
            const bool was = top->reg_clk;
            step();
            if (was != bool(top->reg_clk) && bool(top->reg_clk) == rising)
                return;
        }
        throw std::logic_error("reg_clk edge not reached");
    }

    // the duty of the code on the corrector since the last event, then the start-up
    void advance_plant(int64_t t)
    {
        if (t > now_ps) {
            detector.advance(duty_of(top->dcc_code), double(t - now_ps) * 1e-12);
            now_ps = t;
        }
        const bool en = top->en;
        const bool ok = startup.bias_ok(en, en && en_rise_ps >= 0 ? double(now_ps - en_rise_ps) * 1e-12 : 0.0);
        if (ok && !top->bias_ok)
            bias_rise_ps = now_ps;
        top->bias_ok = ok;
    }

    void observe_rising()
    {
        const bool strobe = top->det_strobe;
        if (strobe && !last_strobe) {
            // the comparator decides on this edge, and its output is not valid for half a period
            const int code = top->dcc_code;
            const bool swap = top->det_swap;
            ++strobes;
            strobed_codes.push_back(code);
            if (first_strobe_ps < 0)
                first_strobe_ps = now_ps;
            det_result = detector.compare(swap);
            det_valid_ps = now_ps + clk312_half_ps;
            top->det_out = !det_result;
            on_strobe(code, swap, det_result);
        }
        last_strobe = strobe;

        const bool en = top->en;
        if (en && !last_en)
            en_rise_ps = now_ps;
        last_en = en;

        on_rising();
        top->eval();
    }

    void observe_falling()
    {
        if (now_ps >= det_valid_ps) {
            top->det_out = det_result;
            det_valid_ps = never_ps;
        }
        on_falling();
        top->eval();
    }
};

}
