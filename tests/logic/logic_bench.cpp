#include "Vtx_logic.h"
#include "Vtx_logic_cal_timeout.h"
#include "Vtx_logic_settle2.h"
#include "harness.hpp"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <functional>
#include <string>
#include <vector>

namespace {

using namespace model;

// applied code against the code whose duty lies nearest 50% in the plant; each search
// resolves one code and the default offsets leave under one code after the midpoint
constexpr int code_tolerance = 2;

constexpr int64_t bias_timeout_ps = 2048 * 2 * clk312_half_ps;
constexpr int64_t us = 1000000;

struct Check {
    std::vector<std::string> misses;

    void expect(bool condition, const std::string &what)
    {
        if (!condition)
            misses.push_back(what);
    }
};

struct Outcome {
    std::string name;
    bool passed;
    std::string detail;
};

std::vector<Outcome> outcomes;

void run_case(const std::string &name, const std::function<std::string(Check &)> &body)
{
    Check check;
    std::string detail;
    try {
        detail = body(check);
    } catch (const std::exception &error) {
        check.misses.push_back(std::string("exception: ") + error.what());
    }
    std::string text = detail;
    for (const std::string &miss : check.misses)
        text += (text.empty() ? "" : "; ") + std::string("miss: ") + miss;
    outcomes.push_back({name, check.misses.empty(), text});
    std::printf("case %-22s %s  %s\n", name.c_str(), check.misses.empty() ? "pass" : "FAIL", text.c_str());
    std::fflush(stdout);
}

std::string status_text(int status)
{
    static const char *names[] = {"clk_alive", "bias_ok", "cal_done", "cal_timeout", "cal_saturated", "bias_timeout"};
    std::string text;
    for (int bit = 0; bit < 6; ++bit)
        if (status & (1 << bit))
            text += std::string(text.empty() ? "" : ",") + names[bit];
    return "status " + (text.empty() ? std::string("none") : text);
}

// the corrector spans 30% to 62% at 45% input and moves with the input duty
Plant plant_at_input(double input_duty)
{
    double shift = input_duty - 0.45;
    return Plant{model::Corrector::parametric(0.30 + shift, 0.62 + shift, 0.15), model::Detector{}, model::Startup{}};
}

template <class Top>
void release_reset(Harness<Top> &lane)
{
    lane.run_ps(40000);
    lane.reset(false);
    lane.run_ps(200000);
}

// polls STATUS every 100 ns until one of the stop bits, at most 40 us
template <class Top>
int wait_status(Harness<Top> &lane, int stop_bits)
{
    int status = 0;
    for (int poll = 0; poll < 400; ++poll) {
        lane.run_ps(100000);
        status = lane.read(STATUS);
        if (status & stop_bits)
            break;
    }
    lane.run_ps(500000);
    return lane.read(STATUS);
}

struct Calibration {
    int code = -1;
    int nearest = -1;
    int status = 0;
    int result = -1;
    int strobes = 0;
    bool swap_low = false;
    int64_t en_rise_ps = -1;
    int64_t bias_rise_ps = -1;
    int64_t first_strobe_ps = -1;
};

template <class Top>
Calibration calibrate(const Plant &plant)
{
    Harness<Top> lane(plant);
    release_reset(lane);
    lane.write(CTRL, ENABLE);
    Calibration run;
    run.status = wait_status(lane, CAL_DONE | CAL_TIMEOUT | BIAS_TIMEOUT);
    run.code = lane.top->dcc_code;
    run.result = lane.read(DCC_RESULT);
    run.nearest = plant.corrector.code_nearest_half();
    run.strobes = lane.strobes;
    run.swap_low = !lane.top->det_swap;
    run.en_rise_ps = lane.en_rise_ps;
    run.bias_rise_ps = lane.bias_rise_ps;
    run.first_strobe_ps = lane.first_strobe_ps;
    return run;
}

std::string describe(const Calibration &run)
{
    return "code " + std::to_string(run.code) + ", nearest 50% " + std::to_string(run.nearest) + ", " +
           std::to_string(run.strobes) + " strobes, " + status_text(run.status);
}

// a calibration that ends inside the range: code near the plant's own 50% code, flags clear
void expect_calibrated(Check &check, const Calibration &run)
{
    check.expect(std::abs(run.code - run.nearest) <= code_tolerance, "code off the plant's 50% code");
    check.expect(run.status == (CLK_ALIVE | BIAS_OK | CAL_DONE), "status is not clk_alive, bias_ok, cal_done alone");
    check.expect(run.result == run.code, "DCC_RESULT differs from dcc_code");
    check.expect(run.strobes == 16, "not two searches of eight strobes");
    check.expect(run.swap_low, "det_swap left high");
    check.expect(run.bias_rise_ps > run.en_rise_ps && run.first_strobe_ps > run.bias_rise_ps,
                 "calibration started before bias_ok");
}

std::string bring_up(Check &check, double input_duty)
{
    Calibration run = calibrate<Vtx_logic>(plant_at_input(input_duty));
    expect_calibrated(check, run);
    return describe(run);
}

// 21 input duties, each with one of five offset pairs whose orders differ by 5 mV at most
std::string duty_sweep(Check &check)
{
    const double offsets[5][2] = {{3e-3, -2e-3}, {-2e-3, 3e-3}, {8e-3, 8e-3}, {-8e-3, -8e-3}, {10e-3, 7e-3}};
    int worst = 0;
    for (int step = 0; step <= 20; ++step) {
        double input_duty = 0.40 + 0.01 * step;
        Plant plant = plant_at_input(input_duty);
        plant.detector.offset_v[0] = offsets[step % 5][0];
        plant.detector.offset_v[1] = offsets[step % 5][1];
        Calibration run = calibrate<Vtx_logic>(plant);
        int error = std::abs(run.code - run.nearest);
        worst = std::max(worst, error);
        std::string at = "input " + std::to_string(40 + step) + "%: ";
        check.expect(error <= code_tolerance, at + "code " + std::to_string(run.code) + " against " +
                                                  std::to_string(run.nearest));
        check.expect(run.status == (CLK_ALIVE | BIAS_OK | CAL_DONE), at + status_text(run.status));
    }
    return "21 inputs from 40% to 60%, worst " + std::to_string(worst) + " codes from the plant's 50% code";
}

std::string beyond_range(Check &check, double input_duty, int end_code)
{
    Plant plant = plant_at_input(input_duty);
    Calibration run = calibrate<Vtx_logic>(plant);
    check.expect(run.nearest == end_code, "plant does not put 50% beyond this end");
    check.expect(run.code == end_code, "end code not kept");
    check.expect(run.status == (CLK_ALIVE | BIAS_OK | CAL_DONE | CAL_SATURATED),
                 "status is not clk_alive, bias_ok, cal_done, cal_saturated alone");
    check.expect(run.result == run.code, "DCC_RESULT differs from dcc_code");
    return describe(run);
}

// one flip beyond code 0 and the other inside: a comparator offset of 12 mV puts the
// swap-low flip at 49.5% duty and the swap-high flip at 50.5%, and code 0 gives 49.9%
std::string one_flip_at_end(Check &check)
{
    Plant plant{model::Corrector::parametric(0.499, 0.819, 0.15), model::Detector{}, model::Startup{}};
    plant.detector.offset_v[0] = 12e-3;
    plant.detector.offset_v[1] = 12e-3;
    Calibration run = calibrate<Vtx_logic>(plant);
    check.expect(run.code == 0, "end code not kept");
    check.expect(std::abs(run.code - run.nearest) <= code_tolerance, "code off the plant's 50% code");
    check.expect(run.status == (CLK_ALIVE | BIAS_OK | CAL_DONE | CAL_SATURATED),
                 "status is not clk_alive, bias_ok, cal_done, cal_saturated alone");
    return describe(run);
}

std::string offset_cancel(Check &check, double offset_v)
{
    Plant plant = plant_at_input(0.45);
    plant.detector.offset_v[0] = offset_v;
    plant.detector.offset_v[1] = offset_v;
    Calibration run = calibrate<Vtx_logic>(plant);
    expect_calibrated(check, run);
    return describe(run);
}

std::string bias_start(Check &check, double delay_s, bool expect_timeout)
{
    Plant plant = plant_at_input(0.45);
    plant.startup.delay_s = delay_s;
    plant.startup.never = delay_s < 0;

    Harness<Vtx_logic> lane(plant);
    release_reset(lane);
    lane.write(CTRL, ENABLE);

    int64_t timeout_seen_ps = -1;
    int status = 0;
    for (int poll = 0; poll < 400; ++poll) {
        lane.run_ps(50000);
        status = lane.read(STATUS);
        if ((status & BIAS_TIMEOUT) && timeout_seen_ps < 0)
            timeout_seen_ps = lane.now_ps;
        if (status & (CAL_DONE | BIAS_TIMEOUT))
            break;
    }
    lane.run_ps(2 * us);
    status = lane.read(STATUS);
    int code = lane.top->dcc_code;

    std::string detail = status_text(status) + ", " + std::to_string(lane.strobes) + " strobes, code " +
                         std::to_string(code);
    if (expect_timeout) {
        int64_t after_en = timeout_seen_ps - lane.en_rise_ps;
        int expected = CLK_ALIVE | BIAS_TIMEOUT | (plant.startup.never ? 0 : BIAS_OK);
        check.expect(status == expected, "status is not clk_alive and bias_timeout, with bias_ok if it rose late");
        check.expect(lane.strobes == 0, "calibration started");
        check.expect(code == 128, "code moved from 128");
        check.expect(timeout_seen_ps > 0 && after_en >= bias_timeout_ps && after_en <= bias_timeout_ps + us / 2,
                     "bias_timeout not read between 6.55 and 7.05 us after en");
        check.expect(lane.top->en, "en dropped without a host request");
        if (timeout_seen_ps > 0)
            detail += ", bias_timeout read " + std::to_string(after_en / 1000) + " ns after en";
    } else {
        check.expect(status == (CLK_ALIVE | BIAS_OK | CAL_DONE), "status is not clk_alive, bias_ok, cal_done alone");
        check.expect(std::abs(code - plant.corrector.code_nearest_half()) <= code_tolerance,
                     "code off the plant's 50% code");
        check.expect(lane.first_strobe_ps > lane.bias_rise_ps, "calibration started before bias_ok");
    }
    return detail;
}

std::string override_code(Check &check)
{
    Harness<Vtx_logic> lane(plant_at_input(0.45));
    release_reset(lane);
    lane.write(DCC, 77);
    lane.write(CTRL, ENABLE | DCC_OVERRIDE);
    lane.run_ps(3 * us);
    int status = lane.read(STATUS);
    int result = lane.read(DCC_RESULT);
    check.expect(lane.top->dcc_code == 77, "dcc_code is not the DCC register");
    check.expect(result == 77, "DCC_RESULT is not 77");
    check.expect(lane.strobes == 0, "calibration ran under override");
    check.expect(status == (CLK_ALIVE | BIAS_OK), "status is not clk_alive, bias_ok alone");
    return "code " + std::to_string(lane.top->dcc_code) + ", " + std::to_string(lane.strobes) + " strobes, " +
           status_text(status);
}

std::string restart(Check &check)
{
    Plant plant = plant_at_input(0.55);
    Harness<Vtx_logic> lane(plant);
    release_reset(lane);
    lane.write(CTRL, ENABLE);
    int first = wait_status(lane, CAL_DONE | CAL_TIMEOUT | BIAS_TIMEOUT);
    int first_code = lane.top->dcc_code;

    lane.write(CTRL, 0);
    lane.run_ps(1 * us);
    bool en_low = !lane.top->en;
    int idle = lane.read(STATUS);

    lane.write(CTRL, ENABLE);
    int second = wait_status(lane, CAL_DONE | CAL_TIMEOUT | BIAS_TIMEOUT);
    int second_code = lane.top->dcc_code;

    check.expect(first == (CLK_ALIVE | BIAS_OK | CAL_DONE), "first bring-up did not calibrate");
    check.expect(en_low && !(idle & BIAS_OK), "en or bias_ok still high with enable clear");
    check.expect(second == (CLK_ALIVE | BIAS_OK | CAL_DONE), "second bring-up did not calibrate");
    check.expect(lane.strobes == 32, "not two calibrations of sixteen strobes");
    check.expect(first_code == second_code, "the two calibrations disagree");
    check.expect(std::abs(second_code - plant.corrector.code_nearest_half()) <= code_tolerance,
                 "code off the plant's 50% code");
    return "codes " + std::to_string(first_code) + " and " + std::to_string(second_code) + ", " +
           std::to_string(lane.strobes) + " strobes";
}

std::string cal_timeout(Check &check)
{
    Harness<Vtx_logic_cal_timeout> lane(plant_at_input(0.45));
    release_reset(lane);
    lane.write(CTRL, ENABLE);
    int status = wait_status(lane, CAL_DONE | CAL_TIMEOUT | BIAS_TIMEOUT);
    int code = lane.top->dcc_code;
    int strobes = lane.strobes;
    lane.run_ps(5 * us);
    int result = lane.read(DCC_RESULT);
    check.expect(status == (CLK_ALIVE | BIAS_OK | CAL_TIMEOUT), "status is not clk_alive, bias_ok, cal_timeout alone");
    check.expect(strobes > 0 && strobes < 16, "the search was not cut short");
    check.expect(lane.strobes == strobes, "strobes after the time-out");
    check.expect(lane.top->dcc_code == code && result == code, "code not kept after the time-out");
    check.expect(!lane.top->det_swap && lane.top->en, "swap left high or en dropped");
    return "code " + std::to_string(code) + " kept after " + std::to_string(strobes) + " strobes, " +
           status_text(status);
}

std::string settle_short(Check &check)
{
    // a wait of two cycles is far shorter than the 8 ns poles, so this search must miss
    Calibration run = calibrate<Vtx_logic_settle2>(plant_at_input(0.45));
    check.expect(std::abs(run.code - run.nearest) > code_tolerance,
                 "calibrated within tolerance with a wait shorter than the filter");
    return describe(run) + ", expected off by more than " + std::to_string(code_tolerance) + " codes";
}

std::string no_clock(Check &check)
{
    Harness<Vtx_logic> lane(plant_at_input(0.45));
    lane.clk312_running = false;
    release_reset(lane);

    const int values[3][2] = {{CTRL, PRBS_ENABLE | DCC_OVERRIDE}, {FFE, 0x13}, {DCC, 0x3c}};
    for (const auto &entry : values)
        lane.write(entry[0], entry[1]);
    int read_back = 0;
    for (const auto &entry : values)
        read_back += lane.read(entry[0]) == entry[1];
    lane.run_ps(10 * us);
    int status = lane.read(STATUS);
    int result = lane.read(DCC_RESULT);
    int unused = lane.read(7);
    check.expect(read_back == 3, "registers did not read back");
    check.expect(!(status & CLK_ALIVE), "clk_alive high with no clk312");
    check.expect(status == 0, "status not clear");
    check.expect(result == 128, "DCC_RESULT is not its reset value");
    check.expect(unused == 0, "an unused address reads non-zero");

    // the clock starts, then stops again
    lane.clk312_running = true;
    lane.next312_ps = lane.now_ps + clk312_half_ps;
    lane.run_ps(3 * us);
    int alive = lane.read(STATUS);
    int result_running = lane.read(DCC_RESULT);
    int ffe_sel = lane.top->ffe_sel;
    lane.clk312_running = false;
    lane.run_ps(10 * us);
    int stopped = lane.read(STATUS);
    lane.write(FFE, 0x0a);
    int ffe_stopped = lane.read(FFE);
    check.expect(alive & CLK_ALIVE, "clk_alive low with clk312 running");
    check.expect(result_running == 0x3c, "override code not applied once clk312 ran");
    check.expect(ffe_sel == 0x13, "ffe_sel does not follow FFE");
    check.expect(!(stopped & CLK_ALIVE), "clk_alive still high after clk312 stopped");
    check.expect(ffe_stopped == 0x0a, "FFE did not write after clk312 stopped");
    return std::to_string(read_back) + " of 3 registers read back, " + status_text(status) + " with no clock, " +
           status_text(alive) + " running, " + status_text(stopped) + " stopped";
}

// every pair of bytes must be one sent word, low byte first, the words in order
bool words_intact(const std::vector<uint8_t> &bytes, std::string &detail)
{
    for (int alignment = 0; alignment < 2; ++alignment) {
        int pairs = 0;
        bool intact = true;
        for (std::size_t i = alignment; i + 1 < bytes.size(); i += 2, ++pairs) {
            uint8_t low = bytes[i];
            uint8_t high = bytes[i + 1];
            bool whole = high == uint8_t(low ^ 0x5a);
            bool next = pairs == 0 || low == uint8_t(bytes[i - 2] + 1);
            if (!whole || !next) {
                intact = false;
                break;
            }
        }
        if (intact && pairs >= 40) {
            detail = std::to_string(pairs) + " words";
            return true;
        }
    }
    detail = "mixed or missing words";
    return false;
}

std::string word_phases(Check &check)
{
    Harness<Vtx_logic> lane(plant_at_input(0.45));
    lane.sender_running = true;
    release_reset(lane);

    std::string detail;
    for (int trial = 0; trial < 4; ++trial) {
        bool word_clk_high = trial & 1;
        bool release_high = trial & 2;

        // reset asserted with word_clk at one level, released on either phase of clk312
        // in either parity of its cycle count
        int guard = 0;
        while (bool(lane.top->word_clk) != word_clk_high && ++guard < 8)
            lane.cycles312(1);
        check.expect(guard < 8, "word_clk stuck before the reset");
        lane.reset(true);
        lane.cycles312(3 + trial);
        lane.to_clk312_level(release_high);
        lane.reset(false);

        lane.cycles312(16);
        lane.bytes.clear();
        lane.recording = true;
        uint32_t sent_before = lane.sender_index;
        lane.cycles312(96);
        lane.recording = false;
        uint32_t sent = lane.sender_index - sent_before;

        std::string words;
        bool intact = words_intact(lane.bytes, words);
        std::string name = std::string("reset with word_clk ") + (word_clk_high ? "high" : "low") +
                           ", released with clk312 " + (release_high ? "high" : "low");
        check.expect(intact, name + ": " + words);
        check.expect(sent == 48, name + ": word_clk is not half of clk312");
        detail += (detail.empty() ? "" : ", ") + words;
    }
    return detail;
}

std::vector<int> prbs7_bits(int count)
{
    std::vector<int> bits;
    int state = 0x7f;
    for (int i = 0; i < count; ++i) {
        int next = ((state >> 6) ^ (state >> 5)) & 1;
        state = ((state << 1) | next) & 0x7f;
        bits.push_back(next);
    }
    return bits;
}

std::string prbs(Check &check)
{
    Harness<Vtx_logic> lane(plant_at_input(0.45));
    release_reset(lane);
    lane.write(CTRL, PRBS_ENABLE);

    int guard = 0;
    while (lane.top->lane_byte == 0 && ++guard < 1000)
        lane.cycles312(1);
    lane.bytes.clear();
    lane.bytes.push_back(lane.top->lane_byte);
    lane.recording = true;
    lane.cycles312(63);

    std::vector<int> reference = prbs7_bits(8 * 64);
    int wrong = 0;
    for (std::size_t n = 0; n < lane.bytes.size(); ++n)
        for (int bit = 0; bit < 8; ++bit)
            wrong += ((lane.bytes[n] >> bit) & 1) != reference[8 * n + bit];
    check.expect(guard < 1000, "no PRBS byte");
    check.expect(lane.bytes.size() == 64, "short record");
    check.expect(wrong == 0, "bits differ from PRBS7");
    return std::to_string(wrong) + " of " + std::to_string(8 * lane.bytes.size()) + " bits differ";
}

}

int main()
{
    run_case("bring_up_45", [](Check &c) { return bring_up(c, 0.45); });
    run_case("bring_up_42", [](Check &c) { return bring_up(c, 0.42); });
    run_case("bring_up_58", [](Check &c) { return bring_up(c, 0.58); });
    run_case("duty_sweep_40_60", duty_sweep);
    run_case("beyond_range_30", [](Check &c) { return beyond_range(c, 0.30, 255); });
    run_case("beyond_range_70", [](Check &c) { return beyond_range(c, 0.70, 0); });
    run_case("one_flip_at_end", one_flip_at_end);
    run_case("offset_positive", [](Check &c) { return offset_cancel(c, 12e-3); });
    run_case("offset_negative", [](Check &c) { return offset_cancel(c, -12e-3); });
    run_case("bias_never", [](Check &c) { return bias_start(c, -1.0, true); });
    run_case("bias_late_5us", [](Check &c) { return bias_start(c, 5e-6, false); });
    run_case("bias_late_7us", [](Check &c) { return bias_start(c, 7e-6, true); });
    run_case("dcc_override", override_code);
    run_case("restart", restart);
    run_case("cal_timeout", cal_timeout);
    run_case("settle_short", settle_short);
    run_case("no_clock", no_clock);
    run_case("word_phases", word_phases);
    run_case("prbs", prbs);

    int failed = 0;
    for (const Outcome &outcome : outcomes)
        failed += !outcome.passed;
    std::printf("%d passed, %d failed\n", int(outcomes.size()) - failed, failed);
    return 0;
}
