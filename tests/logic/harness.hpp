#pragma once

#include "logic_port.hpp"

#include <cstdint>
#include <vector>

// times in ps
constexpr int64_t bench_reg_clk_half_ps = 10300;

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

// tx_logic with its loops closed around the plant, a sender on its word input and a record of its bytes; every
// flop powers up at one, and rst_n falls before any clock edge, which the asynchronous resets must clear on their own
template <class Top>
class Harness : public model::LogicPort<Top> {
public:
    explicit Harness(const Plant &plant)
        : model::LogicPort<Top>(bench_reg_clk_half_ps, model::PowerUp::ones, plant.detector, plant.startup,
                                [corrector = plant.corrector](int code) { return corrector.duty(code); })
    {
    }

    bool sender_running = false;
    bool recording = false;
    std::vector<uint8_t> bytes;
    uint32_t sender_index = 0;

private:
    bool last_word_clk = false;

    void on_rising() override
    {
        auto &top = *this->top;
        bool word_clk = top.word_clk;
        if (sender_running && word_clk && !last_word_clk)
            ++sender_index;
        last_word_clk = word_clk;

        if (recording)
            bytes.push_back(top.lane_byte);
    }

    // the sender's output is unsettled for half a clk312 period either side of
    // each rising edge of word_clk, shown as a word mixed from the old and the new
    void on_falling() override
    {
        if (!sender_running)
            return;
        auto &top = *this->top;
        if (!top.word_clk) {
            uint16_t old_word = sender_word(sender_index);
            uint16_t new_word = sender_word(sender_index + 1);
            top.word = (old_word & 0xff00) | (new_word & 0x00ff);
        } else {
            top.word = sender_word(sender_index);
        }
    }
};
