#include "Vtx_logic.h"
#include "verilated.h"

#include <cstdio>
#include <cstdlib>
#include <memory>
#include <string>

namespace {

struct Lane {
    VerilatedContext context;
    std::unique_ptr<Vtx_logic> top{new Vtx_logic(&context)};

    // reg_clk runs at a quarter of clk312, edges aligned, which is enough for the port
    void cycle(bool reg_edge)
    {
        top->clk312 = 1;
        if (reg_edge)
            top->reg_clk = !top->reg_clk;
        top->eval();
        top->clk312 = 0;
        top->eval();
    }

    void write(int address, int data)
    {
        top->reg_addr = address;
        top->reg_wdata = data;
        top->reg_write = 1;
        for (int i = 0; i < 4; ++i)
            cycle(i % 2 == 0);
        top->reg_write = 0;
    }
};

}

int main(int argc, char **argv)
{
    char *end = nullptr;
    long count = argc == 2 ? std::strtol(argv[1], &end, 10) : 0;
    if (argc != 2 || *end != '\0' || count < 1 || count > 10000000) {
        std::fprintf(stderr, "usage: logic_bytes COUNT (1 to 10000000)\n");
        return 2;
    }

    Lane lane;
    lane.top->rst_n = 0;
    lane.top->word = 0;
    lane.top->bias_ok = 0;
    lane.top->det_out = 0;
    for (int i = 0; i < 8; ++i)
        lane.cycle(i % 2 == 0);
    lane.top->rst_n = 1;
    for (int i = 0; i < 8; ++i)
        lane.cycle(i % 2 == 0);

    // prbs_enable alone; the word input is zero, and PRBS7 never holds eight zeros
    // in a row, so the first non-zero byte is the first PRBS byte
    lane.write(0, 0x02);

    const long limit = 1000;
    long waited = 0;
    while (lane.top->lane_byte == 0) {
        if (++waited > limit) {
            std::fprintf(stderr, "logic_bytes: no PRBS byte within %ld cycles\n", limit);
            return 1;
        }
        lane.cycle(waited % 2 == 0);
    }

    std::string line(8, '0');
    for (long n = 0; n < count; ++n) {
        int byte = lane.top->lane_byte;
        for (int bit = 0; bit < 8; ++bit)
            line[bit] = (byte >> bit) & 1 ? '1' : '0';
        std::puts(line.c_str());
        lane.cycle(n % 2 == 0);
    }
    lane.top->final();
    return 0;
}
