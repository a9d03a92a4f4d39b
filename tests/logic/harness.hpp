#pragma once

#include "plant.hpp"
#include "verilated.h"

#include <cstdint>
#include <limits>
#include <memory>
#include <stdexcept>
#include <vector>

// times in ps
constexpr int64_t clk312_half_ps = 1600;
constexpr int64_t reg_clk_half_ps = 10300;
constexpr int64_t never_ps = std::numeric_limits<int64_t>::max();

inline uint16_t sender_word(uint32_t index)
{
    uint8_t low = index & 0xff;
    return uint16_t(low | ((low ^ 0x5a) << 8));
}

struct Plant {
    model::Corrector corrector;
    model::Detector detector;
    model::Startup startup;
};

// tx_logic with its loops closed around the plant, stepped edge by edge on two clocks
template <class Top>
class Harness {
public:
    explicit Harness(const Plant &plant_in)
        : plant(plant_in)
    {
        // every flop powers up at one, and rst_n falls before any clock edge, which the
        // asynchronous resets must clear on their own
        context.randReset(1);
        top.reset(new Top(&context));
        plant.detector.settle(plant.corrector.duty(128));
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
    }

    ~Harness() { top->final(); }

    Plant plant;
    VerilatedContext context;
    std::unique_ptr<Top> top;

    bool clk312_running = true;
    bool sender_running = false;
    bool recording = false;

    int64_t now_ps = 0;
    int64_t next312_ps = clk312_half_ps;
    int64_t next_reg_ps = reg_clk_half_ps / 2;
    uint64_t rising312 = 0;

    // observations
    int strobes = 0;
    int64_t first_strobe_ps = -1;
    int64_t en_rise_ps = -1;
    int64_t bias_rise_ps = -1;
    std::vector<uint8_t> bytes;
    uint32_t sender_index = 0;

    void reset(bool asserted)
    {
        top->rst_n = asserted ? 0 : 1;
        top->eval();
    }

    void step()
    {
        int64_t edge312 = clk312_running ? next312_ps : never_ps;
        int64_t t = std::min(edge312, next_reg_ps);
        advance_plant(t);
        if (t == edge312) {
            clock312();
            next312_ps += clk312_half_ps;
        }
        if (t == next_reg_ps) {
            top->reg_clk = !top->reg_clk;
            top->eval();
            next_reg_ps += reg_clk_half_ps;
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
        uint64_t target = rising312 + count;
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
        to_reg_falling();
        top->reg_addr = address;
        top->reg_wdata = data;
        top->reg_write = 1;
        to_reg_rising();
        to_reg_falling();
        top->reg_write = 0;
        top->eval();
    }

    int read(int address)
    {
        to_reg_falling();
        top->reg_addr = address;
        top->eval();
        to_reg_rising();
        return top->reg_rdata;
    }

private:
    bool det_result = false;
    int64_t det_valid_ps = never_ps;
    bool last_strobe = false;
    bool last_en = false;
    bool last_word_clk = false;

    // reg_clk edges are at most 13 clk312 edges apart
    void to_reg_edge(bool rising)
    {
        for (int guard = 0; guard < 64; ++guard) {
            bool was = top->reg_clk;
            step();
            if (was != bool(top->reg_clk) && bool(top->reg_clk) == rising)
                return;
        }
        throw std::logic_error("reg_clk edge not reached");
    }

    void to_reg_falling() { to_reg_edge(false); }
    void to_reg_rising() { to_reg_edge(true); }

    // the duty of the code on the corrector since the last event, then the start-up
    void advance_plant(int64_t t)
    {
        if (t > now_ps) {
            double duty = plant.corrector.duty(top->dcc_code);
            plant.detector.advance(duty, double(t - now_ps) * 1e-12);
            now_ps = t;
        }
        bool en = top->en;
        bool ok = plant.startup.bias_ok(en, en ? double(now_ps - en_rise_ps) * 1e-12 : 0.0);
        if (ok && !top->bias_ok)
            bias_rise_ps = now_ps;
        top->bias_ok = ok;
    }

    void clock312()
    {
        if (!top->clk312) {
            top->clk312 = 1;
            top->eval();
            ++rising312;
            observe_rising();
        } else {
            top->clk312 = 0;
            top->eval();
            observe_falling();
        }
    }

    void observe_rising()
    {
        bool strobe = top->det_strobe;
        if (strobe && !last_strobe) {
            // the comparator decides on this edge, and its output is not valid for half a period
            ++strobes;
            if (first_strobe_ps < 0)
                first_strobe_ps = now_ps;
            det_result = plant.detector.compare(top->det_swap);
            det_valid_ps = now_ps + clk312_half_ps;
            top->det_out = !det_result;
        }
        last_strobe = strobe;

        bool en = top->en;
        if (en && !last_en)
            en_rise_ps = now_ps;
        last_en = en;

        bool word_clk = top->word_clk;
        if (sender_running && word_clk && !last_word_clk)
            ++sender_index;
        last_word_clk = word_clk;

        if (recording)
            bytes.push_back(top->lane_byte);
        top->eval();
    }

    void observe_falling()
    {
        if (now_ps >= det_valid_ps) {
            top->det_out = det_result;
            det_valid_ps = never_ps;
        }

        // the sender's output is unsettled for half a clk312 period either side of
        // each rising edge of word_clk, shown as a word mixed from the old and the new
        if (sender_running) {
            if (!top->word_clk) {
                uint16_t old_word = sender_word(sender_index);
                uint16_t new_word = sender_word(sender_index + 1);
                top->word = (old_word & 0xff00) | (new_word & 0x00ff);
            } else {
                top->word = sender_word(sender_index);
            }
        }
        top->eval();
    }
};
