#include "loop.hpp"
#include "measure.hpp"
#include "spice.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

namespace {

constexpr double period = 800e-12;
constexpr double edge = 40e-12;
constexpr double strobe_period = 4 * period;
constexpr double strobe_phase = 200e-12;
constexpr double settle_band = 1e-3;
constexpr int final_strobes = 10;
constexpr double min_step = 0.1;
constexpr double replay_start = 0.5e-9;
constexpr double replay_stop = 300e-9;
constexpr double replay_step = 0.2e-9;
constexpr int replay_attempts = 2;

// The filter step ends once its last two runs of final_strobes strobes lie within settle_band of the last run's
// mean, their means differ by less than filter_drift, and no strobe lies nearer the band's edge than that
// difference. Decaying with the filter's poles (under 45 ns), the final value can still move by less than
// the difference, so no strobe changes side of the band and the settling is that of the whole transient.
// replay_stop stays the transient's length, and so its largest time step, and the longest it may run.
constexpr double filter_drift = 50e-6;
constexpr double ramp_span = 40e-3;

// The ramp rises 0.5 mV a strobe, and its flips came within 0.34 mV of those of a ramp twice as long at tt, ss
// and in a mismatch sample. The averages trail it by the filter's 25 to 32 ns, so it holds its end for
// ramp_tail, which brings them within 1.3 mV of the span's end.
constexpr double ramp_stop = 0.25e-6;
constexpr double ramp_tail = 40e-9;

// a 0.2 ns step once stopped a ramp at ss, and a 0.1 ns step one at ff, with a time step too small on ckp while the
// latch resolved a flip right at a strobe
constexpr double ramp_step = 0.05e-9;
constexpr int ramp_attempts = 3;

// each code holds until the mean of ckp less ckn moves by less than settle_step in each of two
// periods; the corrector's bias settles with a time constant of about 2 ns at tt
constexpr int min_settle_periods = 4;
constexpr int max_settle_periods = 30;
constexpr double settle_step = 0.25e-3;
constexpr double settle_ratio = 0.75;
constexpr double clear_margin = 6e-3;
constexpr int min_clear_periods = 5;

// The first shape code starts from its own operating point, so its bias needs no settling, and the filter
// step's start moves the fitted poles and the settling time by far less than their resolution. The second
// code's shape is taken before it settles, then the search goes on from it.
constexpr int shape_settle_periods[2] = {min_settle_periods, 12};
constexpr double first_stop = 3.2e-9;
constexpr int shape_periods = 2;
constexpr int even_odd_periods = 5;
constexpr int swap_periods = 2;
constexpr int path_restarts = 2;
constexpr int shape_codes[2] = {0, 128};
constexpr long max_cycles = 8192;

// The pad replay starts both polarities from the middle of a high unit interval of main, so that the replica's
// slow loops and the line's low-frequency response drift alike in both and cancel in their mean. Started from
// opposite levels, the mean at tt moved from 0.3 to 1.1 ps over the first 15 ns; started alike, it stayed
// within 0.02 ps of 1.03 ps from the first period after the start to the sixth.
constexpr double replay_sample = 2e-12;
constexpr double replay_tolerance = 1e-3;
constexpr double pad_hold = 0.2e-9;
constexpr int pad_skip_periods = 1;
constexpr int pad_periods = 4;
constexpr double pad_min_static = 20e-3;
constexpr int pad_attempts = 2;

// every segment on main, so the pad's edges come from main alone and the post-cursor only loads the selects
constexpr int pad_select_code = 0;

// The driver's operating point with en high failed gmin and source stepping in the pad replay at tt and ff
// and in mismatch samples, with the redesigned replica's level drivers and the line's T elements. The first
// replay's search therefore starts from the driver settled from en low under the replay's held inputs, with
// the line stood in by its resistance and capacitance, and each replay runs at the line's gmin of 100 pS, as
// the benches in Python do (the settled driver in benches/common.py).
constexpr double driver_settle_line_resistance = 8.4;
constexpr double driver_settle_line_capacitance = 121e-12;
constexpr double driver_settle_enable = 20e-9;
constexpr double driver_settle_stop = 2.5e-6;
constexpr double driver_settle_step = 10e-9;
constexpr double driver_settle_span = 30e-9;
constexpr double line_gmin = 1e-10;
const char *const replay_names[2] = {"pad_even_high", "pad_even_low"};

std::string environment(const char *name)
{
    const char *value = std::getenv(name);
    if (!value || !*value)
        throw std::runtime_error(std::string(name) + " is not set");
    return value;
}

std::string number(double value)
{
    std::ostringstream text;
    text.precision(7);
    text << value;
    return text.str();
}

struct Settings {
    std::string header, netlist, root, run;
    double vdd = 0;
    double input_duty = 0;
};

// clock path, detector, both 2:1 stages with static inputs for a 1010 stream, and the segment selects; the
// static inputs swap to give the stream's other polarity
std::vector<std::string> path_circuit(const Settings &settings)
{
    std::string vdd = number(settings.vdd);
    double high = settings.input_duty * period - edge;
    std::vector<std::string> lines = {
        "* duty path",
        ".include \"" + settings.header + "\"",
        ".include \"" + settings.netlist + "\"",
        ".include \"" + settings.root + "/ip/clocking.sp\"",
        "vsupply vdd 0 " + vdd,
        "vclock clock_source 0 pulse(0 " + vdd + " 0.2n " + number(edge) + " " + number(edge) + " " + number(high) +
            " " + number(period) + ")",
        "rclock clock_source ck_pad 50",
        "cclock ck_pad 0 150f",
        "vlow low 0 0",
        "vhigh high 0 " + vdd,
        "rreset low rst 1k",
        "rswap low swap 1k",
        "rstrobe low strobe 1k",
        "veven even_source 0 " + vdd,
        "reven even_source even 1k",
        "vodd odd_source 0 0",
        "rodd odd_source odd 1k",
        "rselect low select 1k",
        "xclocking ck_pad code7 code6 code5 code4 code3 code2 code1 code0 rst ckp ckn c625p c625n c312p c312n vdd vdd vdd 0 clocking",
        "xdetector ckp ckn swap strobe det_out vdd 0 duty_detector",
        "xmain even odd ckp ckn main main_odd vdd 0 latch_mux drive=3",
        "xpost main_odd even ckp ckn post post_unused vdd 0 latch_mux drive=3",
        "xwireckp ckp 0 cparasitic c=6f",
        "xwireckn ckn 0 cparasitic c=6f",
        "xwiremain main 0 cparasitic c=15f",
        "xwirepost post 0 cparasitic c=15f",
    };
    for (int bit = 0; bit < 8; ++bit) {
        std::string name = std::to_string(bit);
        lines.push_back("vcode" + name + " code" + name + "_source 0 0");
        lines.push_back("rcode" + name + " code" + name + "_source code" + name + " 1k");
        lines.push_back("xwirecode" + name + " code" + name + " 0 cparasitic c=20f");
    }
    // one of the driver's five segment selects, the other four as the gate load they put on main
    // and post (about 1.6 fF each), which saves a seventh of the devices in every time step
    lines.push_back("xselect main post select d vdd 0 seg_select");
    lines.push_back("xwired d 0 cparasitic c=2f");
    lines.push_back("xgatesmain main 0 cparasitic c=6.4f");
    lines.push_back("xgatespost post 0 cparasitic c=6.4f");

    // KLU found the operating point in a third of the iterations and runs the transient 9% faster than the
    // default solver, with the crossings of ckp within 0.5 ps
    lines.push_back(".option klu");
    lines.push_back(".end");
    return lines;
}

// the detector alone, for its filter and its comparator
std::vector<std::string> detector_circuit(const Settings &settings)
{
    std::string vdd = number(settings.vdd);
    return {
        "* duty detector",
        ".include \"" + settings.header + "\"",
        ".include \"" + settings.netlist + "\"",
        "vsupply vdd 0 " + vdd,
        "vckpwave ckp_wave 0 pulse(0 0 1n 50p 50p 1n 2n)",
        "vckplevel ckp_source ckp_wave pwl(0 0 1 0)",
        "rckp ckp_source ckp 50",
        "vcknwave ckn_wave 0 pulse(0 0 1n 50p 50p 1n 2n)",
        "vcknlevel ckn_source ckn_wave pwl(0 0 1 0)",
        "rckn ckn_source ckn 50",
        "vswap swap_source 0 0",
        "rswap swap_source swap 1k",
        "vstrobe strobe_source 0 pulse(0 0 1n 50p 50p 1n 2n)",
        "rstrobe strobe_source strobe 50",
        "xdetector ckp ckn swap strobe det_out vdd 0 duty_detector",
        ".end",
    };
}

struct Shape {
    double rise = 0, high = 0, rise_time = 0, fall_time = 0;
};

// mean crossings and 20 to 80% edge times of one clock over whole periods of ckp
Shape clock_shape(const duty::Trace &clock, const duty::Trace &reference, double vdd, double from, int count)
{
    std::vector<double> starts;
    for (double time : duty::crossings(reference, vdd / 2, true))
        if (time >= from)
            starts.push_back(time);
    if (int(starts.size()) < count + 1)
        throw std::runtime_error("too few periods for the clock shape");
    Shape shape;
    auto first_after = [&](double level, bool rising, double after) {
        for (double time : duty::crossings(clock, level, rising))
            if (time >= after)
                return time;
        throw std::runtime_error("a clock edge is missing");
    };
    for (int k = 0; k < count; ++k) {
        double start = starts[k];
        double rise = first_after(vdd / 2, true, start - period / 8);
        double fall = first_after(vdd / 2, false, rise);
        shape.rise += rise - start;
        shape.high += fall - rise;
        shape.rise_time += (first_after(0.8 * vdd, true, rise - period / 4) - first_after(0.2 * vdd, true, rise - period / 4)) / 0.6;
        shape.fall_time += (first_after(0.2 * vdd, false, fall - period / 4) - first_after(0.8 * vdd, false, fall - period / 4)) / 0.6;
    }
    shape.rise /= count;
    shape.high /= count;
    shape.rise_time /= count;
    shape.fall_time /= count;
    if (!(shape.rise_time > 0 && shape.fall_time > 0 && shape.high > (shape.rise_time + shape.fall_time) / 2))
        throw std::runtime_error("a clock edge is too slow for the period");
    return shape;
}

// pulse parameters with the shape's crossings, ckp's rising crossing at start
std::string pulse(const Shape &shape, double vdd, double start)
{
    double flat = shape.high - (shape.rise_time + shape.fall_time) / 2;
    return "0 " + number(vdd) + " " + number(start + shape.rise - shape.rise_time / 2) + " " + number(shape.rise_time) +
           " " + number(shape.fall_time) + " " + number(flat) + " " + number(period);
}

double shape_mean(const Shape &shape, double vdd) { return vdd * shape.high / period; }

struct Waves {
    duty::Trace main, post;
    bool even_high = false;
};

struct Setting {
    double difference = 0;
    double ckp_duty = 0;
    int periods = 0;
    bool settled = false;
    std::vector<double> means;
};

// the path circuit's transient runs on from code to code
class Path {
public:
    Path(duty::Spice &spice_in, int circuit_in, double vdd_in) : spice(spice_in), circuit(circuit_in), vdd(vdd_in) {}

    // holds code until the clocks' mean difference settles, period by period; a code whose
    // difference lies well clear of both comparator thresholds ends early, because only its side
    // of the threshold matters to the search
    Setting settle_at(int code, int most = max_settle_periods, bool may_end_early = true)
    {
        for (int attempt = 0;; ++attempt) {
            try {
                return settle_once(code, most, may_end_early);
            } catch (const duty::SpiceError &error) {
                recover(error, attempt);
            }
        }
    }

    // the averaged differences at which the comparator flips, once known
    std::vector<double> thresholds;

    // ckp and ckn of the code just run
    std::pair<duty::Trace, duty::Trace> clocks() { return {trace("ckp"), trace("ckn")}; }

    // the even-odd of main at code, a 1010 stream over even_odd_periods, then its other polarity
    duty::EvenOdd even_odd_at(int code)
    {
        for (int attempt = 0;; ++attempt) {
            try {
                return even_odd_once(code);
            } catch (const duty::SpiceError &error) {
                recover(error, attempt);
            }
        }
    }

    double boundary = 0;
    int codes_run = 0;
    int restarts = 0;

    // ckp's duty over the first stretch of the last even-odd
    double ckp_duty = 0;

    // main and post of both stretches of the last even-odd, each folded into one period
    Waves stretches[2];

private:
    duty::Spice &spice;
    int circuit;
    double vdd;
    bool started = false;
    bool source_stepping = false;
    std::string plot;
    int current_code = -1;
    bool current_settled = false;

    Setting settle_once(int code, int most, bool may_end_early)
    {
        start_code(code);
        std::vector<double> means;
        for (int k = 0; k < most; ++k) {
            run_to(boundary + period);
            auto ckp = trace("ckp"), ckn = trace("ckn");
            means.push_back(duty::mean_between(ckp, boundary - period, boundary) -
                            duty::mean_between(ckn, boundary - period, boundary));
            int n = int(means.size());
            if (n < min_settle_periods)
                continue;
            double step = means[n - 1] - means[n - 2];
            double before = means[n - 2] - means[n - 3];
            double earlier = means[n - 3] - means[n - 4];
            bool settled = std::fabs(step) < settle_step && std::fabs(before) < settle_step;

            // The response to a code is S-shaped: the previous code's trend runs on for a period or two, so
            // two shrinking steps can still belong to it. Three steps of one sign, each no larger than the
            // one before, mark the tail.
            double left = std::fabs(step) * settle_ratio / (1 - settle_ratio);
            bool clear = may_end_early && !thresholds.empty() && n >= min_clear_periods && step * before > 0 && before * earlier > 0 &&
                         std::fabs(step) <= std::fabs(before) && std::fabs(before) <= std::fabs(earlier);
            for (double threshold : thresholds)
                clear = clear && std::fabs(means[n - 1] - threshold) > left + clear_margin;
            if (settled || clear || k == most - 1) {
                if (!settled && !clear && most == max_settle_periods)
                    break;
                Setting setting;
                setting.difference = settled ? (means[n - 1] + means[n - 2]) / 2 : means[n - 1] + step * settle_ratio / (1 - settle_ratio);
                setting.ckp_duty = duty::duty_cycle(ckp, vdd / 2, boundary - 2.9 * period, 2);
                setting.periods = n;
                setting.settled = settled;
                setting.means = means;
                current_settled = settled;
                return setting;
            }
        }
        throw std::runtime_error("the clocks did not settle within " + std::to_string(most) + " periods at code " +
                                 std::to_string(code));
    }

    duty::EvenOdd even_odd_once(int code)
    {
        set_polarity(true);
        // a code of the search that ended early, clear of the thresholds, is still moving, so the even-odd
        // waits for it to settle
        if (!(code == current_code && current_settled))
            settle_at(code, max_settle_periods, false);
        double from = boundary;
        run_to(boundary + even_odd_periods * period);
        auto ckp = trace("ckp");
        auto first = duty::even_odd(trace("main"), vdd / 2, ckp, vdd / 2, from, boundary);
        ckp_duty = duty::duty_cycle(ckp, vdd / 2, from, even_odd_periods - 1);
        record(0, from, first.even_high);

        // both flip-flops and the odd latch pass the swapped inputs within two periods
        set_polarity(false);
        run_to(boundary + swap_periods * period);
        from = boundary;
        run_to(boundary + even_odd_periods * period);
        auto second = duty::even_odd(trace("main"), vdd / 2, trace("ckp"), vdd / 2, from, boundary);
        record(1, from, second.even_high);
        return duty::even_odd_both(first, second);
    }

    void record(int index, double from, bool even_high)
    {
        stretches[index].main = duty::fold(trace("main"), from, period, even_odd_periods, replay_sample);
        stretches[index].post = duty::fold(trace("post"), from, period, even_odd_periods, replay_sample);
        stretches[index].even_high = even_high;
    }

    void set_polarity(bool even_high)
    {
        spice.select(circuit);
        spice.command("alter veven dc = " + number(even_high ? vdd : 0.0));
        spice.command("alter vodd dc = " + number(even_high ? 0.0 : vdd));
    }

    // A failed transient starts again from the operating point at the current code, and one that failed
    // before its first stop finds that operating point by source stepping alone, as the lane's clock path does.
    void recover(const duty::SpiceError &error, int attempt)
    {
        if (attempt >= path_restarts)
            throw error;
        std::cerr << "the path transient stopped short in ngspice at code " << current_code
                  << " (see duty_spice.log), started again from the operating point\n";
        spice.clear_failure();
        spice.command("destroy all");
        if (!started && !source_stepping) {
            spice.command("option gminsteps=0");
            source_stepping = true;
        }
        started = false;
        current_settled = false;
        ++restarts;
    }

    duty::Trace trace(const std::string &name)
    {
        duty::Trace found{spice.vector(plot + ".time"), spice.vector(plot + "." + name)};
        duty::check_trace(found);
        return found;
    }

    void run_to(double time)
    {
        spice.command("delete all");
        spice.command("stop when time > " + number(time));
        spice.command("resume");
        boundary = time;
        double reached = spice.last(plot + ".time");
        if (reached < time - period / 4)
            throw std::runtime_error("the path transient stopped at " + number(reached * 1e9) + " ns");
    }

    // codes change just after a falling edge of ckp, which the code does not move, so the
    // flops load each new code a whole period later
    void start_code(int code)
    {
        spice.select(circuit);
        for (int bit = 0; bit < 8; ++bit)
            spice.command("alter vcode" + std::to_string(bit) + " dc = " + number((code >> bit) & 1 ? vdd : 0.0));
        ++codes_run;
        current_code = code;
        current_settled = false;
        if (started)
            return;

        // the time step is held to 10 ps: at 100 ps the current-starved ramps of the corrector
        // came out up to 18 ps off and jittered by 15 ps from period to period
        // delete all also drops save entries, so the vectors to keep are named after it
        spice.command("delete all");
        spice.command("save ckp ckn main post");
        spice.command("stop when time > " + number(first_stop));
        spice.command("tran 10p 4u");
        plot = spice.current_plot();
        boundary = first_stop;
        auto falling = duty::crossings(trace("ckp"), vdd / 2, false);
        for (int k = 0; k < 16 && falling.size() < 2; ++k) {
            run_to(boundary + period);
            falling = duty::crossings(trace("ckp"), vdd / 2, false);
        }
        if (falling.size() < 2)
            throw std::runtime_error("ckp does not run");
        run_to(falling.back() + 150e-12 + period);
        started = true;
    }
};

double cpu_seconds()
{
    rusage children{};
    getrusage(RUSAGE_CHILDREN, &children);
    return double(std::clock()) / CLOCKS_PER_SEC + children.ru_utime.tv_sec + children.ru_utime.tv_usec * 1e-6 +
           children.ru_stime.tv_sec + children.ru_stime.tv_usec * 1e-6;
}

void report(int code, const Setting &setting)
{
    std::cerr << "code " << code << ": ckp duty " << setting.ckp_duty * 100 << "%, mean ckp less ckn "
              << setting.difference * 1e3 << " mV after " << setting.periods << " periods"
              << (setting.settled ? "" : ", not settled") << ", " << cpu_seconds() << " CPU s, means";
    for (double mean : setting.means)
        std::cerr << ' ' << std::round(mean * 1e5) / 1e2;
    std::cerr << " mV\n";
}

// destroys the plot of a transient that ngspice stopped, so that it can run again; the log holds ngspice's reason
void clear_failed_run(duty::Spice &spice, const std::string &what)
{
    std::cerr << what << " stopped short in ngspice (see duty_spice.log), run again\n";
    spice.clear_failure();
    std::string plot = spice.current_plot();
    if (plot.rfind("tran", 0) == 0)
        spice.command("destroy " + plot);
}

struct Filter {
    double tau1 = 0, tau2 = 0, settling = 0, ripple = 0;
};

// Runs a transient of the detector circuit that keeps only the vectors saved, pausing about once a strobe
// period, until enough() finds from first_check on that the data so far hold all its figure needs, or to the
// transient's end at stop. It pauses after a count of time points: a pause at a time (stop when) sets a
// breakpoint there, which moved the filter's strobed difference by up to 17 uV, while one after a count
// left every point as an uninterrupted run's, so each figure is the one a whole run gives for the same strobes.
// delete all also drops save entries, so the saves follow it.
void run_until(duty::Spice &spice, const std::string &saved, const std::string &tran, double stop, double first_check,
               const std::function<bool()> &enough)
{
    spice.command("delete all");
    spice.command("save " + saved);
    std::size_t points = 256;
    spice.command("stop after " + std::to_string(points));
    spice.command(tran);
    for (;;) {
        auto time = spice.vector("time");
        if (time.back() >= stop * (1 - 1e-9))
            return;
        if (time.back() >= first_check && enough())
            return;
        points = time.size() + std::max<std::size_t>(16, std::size_t(std::ceil(time.size() * strobe_period / time.back())));
        spice.command("delete all");
        spice.command("stop after " + std::to_string(points));
        spice.command("resume");
    }
}

// the detector filter stepped from the mean of one code's clocks to the other's
Filter filter_steps(duty::Spice &spice, int circuit, const Shape shapes[2][2], double vdd, int &reruns)
{
    spice.select(circuit);

    Filter filter;
    double ripple_worst = 0;
    int runs = 0;
    for (int direction = 0; direction < 2; ++direction) {
        const auto &before = shapes[direction];
        const auto &after = shapes[1 - direction];
        // the filter settles on the first code's means, then the second code's clocks start
        double wave_start = replay_start + period / 2;
        double start_p = shape_mean(before[0], vdd), start_n = shape_mean(before[1], vdd);

        // a corrector that has lost control gives the same clocks at both codes, so the filter
        // then starts from the second code's difference negated
        double step = (shape_mean(after[0], vdd) - shape_mean(after[1], vdd)) - (start_p - start_n);
        if (std::fabs(step) < min_step) {
            start_p = shape_mean(after[1], vdd);
            start_n = shape_mean(after[0], vdd);
        }
        spice.select(circuit);
        spice.command("alter vswap dc = 0");
        spice.command("alter @vckpwave[pulse] = [ " + pulse(after[0], vdd, wave_start) + " ]");
        spice.command("alter @vcknwave[pulse] = [ " + pulse(after[1], vdd, wave_start) + " ]");
        spice.command("alter @vckplevel[pwl] = [ 0 " + number(start_p) + " " + number(replay_start) + " " +
                      number(start_p) + " " + number(replay_start + 1e-12) + " 0 ]");
        spice.command("alter @vcknlevel[pwl] = [ 0 " + number(start_n) + " " + number(replay_start) + " " +
                      number(start_n) + " " + number(replay_start + 1e-12) + " 0 ]");
        spice.command("alter @vstrobe[pulse] = [ 0 " + number(vdd) + " " + number(wave_start + strobe_phase) +
                      " 50p 50p " + number(strobe_period / 2 - 50e-12) + " " + number(strobe_period) + " ]");

        auto read_difference = [&] {
            duty::Trace found{spice.vector("time"), {}};
            auto plus = spice.vector("xdetector.inp");
            auto minus = spice.vector("xdetector.inn");
            for (std::size_t i = 0; i < plus.size(); ++i)
                found.value.push_back(plus[i] - minus[i]);
            duty::check_trace(found);
            return found;
        };
        // the settling, the poles and the ripple read the strobes up to where the step has settled
        auto settled = [&] {
            auto samples = duty::strobe_samples(read_difference(), wave_start + strobe_phase, strobe_period);
            int n = int(samples.size());
            if (n < 3 * final_strobes)
                return false;
            double last = 0, before = 0;
            for (int k = n - final_strobes; k < n; ++k)
                last += samples[k].second / final_strobes;
            for (int k = n - 2 * final_strobes; k < n - final_strobes; ++k)
                before += samples[k].second / final_strobes;
            double drift = std::fabs(last - before);
            if (drift >= filter_drift)
                return false;
            for (int k = n - 2 * final_strobes; k < n; ++k)
                if (std::fabs(samples[k].second - last) > settle_band)
                    return false;
            for (const auto &sample : samples)
                if (std::fabs(std::fabs(sample.second - last) - settle_band) <= drift)
                    return false;
            return true;
        };

        // a step that stops runs again at half the time step
        for (int attempt = 0;; ++attempt) {
            try {
                std::string tran = "tran " + number(replay_step / (1 << attempt)) + " " + number(replay_stop);
                run_until(spice, "xdetector.inp xdetector.inn", tran, replay_stop,
                          wave_start + strobe_phase + 3 * final_strobes * strobe_period, settled);
                break;
            } catch (const duty::SpiceError &) {
                if (attempt + 1 == replay_attempts)
                    throw;
                clear_failed_run(spice, "the filter step");
                ++reruns;
            }
        }
        duty::Trace difference = read_difference();
        std::cerr << "filter step " << direction << " ended at " << difference.time.back() * 1e9 << " ns\n";
        auto samples = duty::strobe_samples(difference, wave_start + strobe_phase, strobe_period);
        if (int(samples.size()) < 2 * final_strobes)
            throw std::runtime_error("too few strobes in the filter step");
        double final_value = 0;
        for (int k = int(samples.size()) - final_strobes; k < int(samples.size()); ++k)
            final_value += samples[k].second / final_strobes;
        double initial = difference.value.front();
        filter.settling = std::max(filter.settling, duty::settling_time(samples, replay_start, final_value, settle_band, final_strobes));
        auto [tau1, tau2] = duty::fit_poles(samples, replay_start, initial, final_value);
        filter.tau1 += tau1 / 2;
        filter.tau2 += tau2 / 2;

        // ripple: the strobed value against the mean over whole periods of the same window
        double from = samples[samples.size() - final_strobes].first - strobe_phase;
        double to = from + (final_strobes - 1) * strobe_period;
        double mean = 0;
        int points = 64 * int(std::round((to - from) / period));
        for (int k = 0; k < points; ++k)
            mean += duty::value_at(difference, from + (to - from) * (k + 0.5) / points) / points;
        double ripple = final_value - mean;
        if (runs == 0 || std::fabs(ripple) > std::fabs(ripple_worst))
            ripple_worst = ripple;
        ++runs;
        spice.command("destroy " + spice.current_plot());
    }
    filter.ripple = ripple_worst;
    return filter;
}

// the averaged difference at which det_out flips in one order, from a slow differential ramp shifted by
// shift, which moves the ramp's value at every strobe
double ramp_flip(duty::Spice &spice, int circuit, double vdd, int swap, double shift)
{
    double middle = vdd / 2;
    spice.select(circuit);
    spice.command("alter vswap dc = " + number(swap ? vdd : 0.0));
    spice.command("alter @vckpwave[pulse] = [ 0 0 1n 50p 50p 1n 2n ]");
    spice.command("alter @vcknwave[pulse] = [ 0 0 1n 50p 50p 1n 2n ]");
    spice.command("alter @vckplevel[pwl] = [ 0 " + number(middle - ramp_span / 4 + shift / 2) + " " + number(ramp_stop) + " " +
                  number(middle + ramp_span / 4 + shift / 2) + " ]");
    spice.command("alter @vcknlevel[pwl] = [ 0 " + number(middle + ramp_span / 4 - shift / 2) + " " + number(ramp_stop) + " " +
                  number(middle - ramp_span / 4 - shift / 2) + " ]");
    spice.command("alter @vstrobe[pulse] = [ 0 " + number(vdd) + " 1n 50p 50p " + number(strobe_period / 2 - 50e-12) +
                  " " + number(strobe_period) + " ]");
    auto flip = [&] {
        auto time = spice.vector("time");
        auto plus = spice.vector("xdetector.avgp");
        auto minus = spice.vector("xdetector.avgn");
        duty::Trace difference{time, {}}, decision{time, spice.vector("det_out")};
        for (std::size_t i = 0; i < plus.size(); ++i)
            difference.value.push_back(plus[i] - minus[i]);
        return duty::flip_point(difference, decision, 1e-9 + 25e-12, strobe_period, strobe_period / 2);
    };
    // only the first flip counts, so the ramp ends at the strobe period that shows it; a ramp without one
    // runs to its end and fails there as before
    auto flipped = [&] {
        try {
            flip();
            return true;
        } catch (const duty::SpiceError &) {
            throw;
        } catch (const std::runtime_error &) {
            return false;
        }
    };
    // only the vectors read, which took 9% off a ramp
    double stop = ramp_stop + ramp_tail;
    run_until(spice, "xdetector.avgp xdetector.avgn det_out", "tran " + number(ramp_step) + " " + number(stop), stop,
              1e-9 + 3 * strobe_period, flipped);
    auto [value, output] = flip();
    std::cerr << "offset ramp with swap " << swap << " ended at " << spice.last("time") * 1e9 << " ns\n";
    if (output != (swap == 0))
        throw std::runtime_error("det_out flipped the wrong way with swap " + std::to_string(swap));
    spice.command("destroy " + spice.current_plot());
    return value;
}

// The latch can meet a near-zero input at the strobe where det_out flips, and ngspice has stopped there with
// a time step too small. A ramp that stops runs again shifted by a third of its rise per strobe.
std::pair<double, double> offsets(duty::Spice &spice, int circuit, double vdd, int &reruns)
{
    spice.select(circuit);
    double found[2];
    double per_strobe = ramp_span * strobe_period / ramp_stop;
    for (int swap = 0; swap < 2; ++swap) {
        for (int attempt = 0;; ++attempt) {
            try {
                found[swap] = ramp_flip(spice, circuit, vdd, swap, per_strobe * attempt / ramp_attempts);
                break;
            } catch (const duty::SpiceError &) {
                if (attempt + 1 == ramp_attempts)
                    throw;
                clear_failed_run(spice, "the offset ramp with swap " + std::to_string(swap));
                ++reruns;
            }
        }
    }
    return {found[0], found[1]};
}

struct Figures {
    double offset[2] = {0, 0};
    Filter filter;
    int reruns = 0;
};


// The detector's own circuit runs in a forked copy of the session, because loading a second circuit
// ends the path's paused transient, and restarting that one costs its operating point and about 20
// periods of the corrector's bias settling. With no shapes only the comparator's offsets are found.
Figures characterise(duty::Spice &spice, const Settings &settings, const Shape (*shapes)[2])
{
    std::fflush(nullptr);
    std::cerr.flush();
    int channel[2];
    if (pipe(channel) != 0)
        throw std::runtime_error("no pipe for the detector's run");
    pid_t child = fork();
    if (child < 0)
        throw std::runtime_error("no fork for the detector's run");
    if (child == 0) {
        close(channel[0]);
        int status = 1;
        try {
            Figures figures;
            int circuit = spice.load(detector_circuit(settings));
            if (shapes) {
                figures.filter = filter_steps(spice, circuit, shapes, settings.vdd, figures.reruns);
            } else {
                auto [low, high] = offsets(spice, circuit, settings.vdd, figures.reruns);
                figures.offset[0] = low;
                figures.offset[1] = high;
            }
            if (write(channel[1], &figures, sizeof figures) == ssize_t(sizeof figures))
                status = 0;
        } catch (const std::exception &error) {
            std::cerr << "duty: " << error.what() << '\n';
        }
        std::cerr.flush();
        _exit(status);
    }
    close(channel[1]);
    Figures figures;
    ssize_t got = read(channel[0], &figures, sizeof figures);
    close(channel[0]);
    int status = 0;
    waitpid(child, &status, 0);
    if (got != ssize_t(sizeof figures) || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw std::runtime_error("the detector's simulations failed");
    return figures;
}

std::vector<std::string> pwl_lines(const std::string &name, const std::string &node, const duty::Trace &source)
{
    std::vector<std::string> lines = {name + " " + node + " 0 pwl("};
    std::ostringstream line;
    line.precision(7);
    for (std::size_t i = 0; i < source.time.size(); ++i) {
        if (i % 6 == 0) {
            if (i > 0)
                lines.push_back(line.str());
            line.str("");
            line << "+";
        }
        line << ' ' << std::scientific << source.time[i] << ' ' << std::defaultfloat << source.value[i];
    }
    lines.push_back(line.str());
    lines.push_back("+ )");
    return lines;
}

// The driver with its segment selects, replica and pads, the 14 dB line and the far end's pads and
// termination, as the link model wires them, fed with main and post replayed from the path circuit. Ideal
// sources replay them because the path circuit simulated them under the selects' gate load and the wire.
// The deck includes the run's header, whose .option seed starts ngspice's random sequence where the path
// circuit's started, so in a mismatch sample the driver draws from the same sequence as the path circuit and
// the two circuits' mismatch draws are not independent.
std::vector<std::string> pad_deck(const Settings &settings, const std::string &name, const duty::Trace &main,
                                  const duty::Trace &post, const std::vector<std::string> &nodesets, double stop,
                                  int attempt)
{
    const char *kit = std::getenv("PDK_ROOT");
    std::string stdcells = std::string(kit && *kit ? kit : "/opt/pdk") + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";
    std::string vdd = number(settings.vdd);
    std::vector<std::string> lines = {
        "* driver and line fed by the replayed 2:1 outputs, " + name,
        ".include \"" + settings.header + "\"",
        ".include \"" + settings.netlist + "\"",
        ".include \"" + settings.root + "/ip/driver.sp\"",
        ".include \"" + settings.root + "/channel/line_14db.sp\"",
        ".include \"" + stdcells + "\"",
        "vdriver vdd 0 " + vdd,
        "vlogic vdd_logic 0 " + vdd,
        "vfar vdd_far 0 " + vdd,
    };
    for (auto &line : pwl_lines("vmain", "main", main))
        lines.push_back(line);
    for (auto &line : pwl_lines("vpost", "post", post))
        lines.push_back(line);
    for (int bit = 0; bit < 5; ++bit)
        lines.push_back("vselect" + std::to_string(bit) + " sel" + std::to_string(bit) + " 0 " +
                        ((pad_select_code >> bit) & 1 ? vdd : std::string("0")));
    for (const char *line : {
             "xenable en vdd_logic vdd_logic 0 sg13g2_buf_1",
             "xdriver main post sel0 sel1 sel2 sel3 sel4 en padp padn bias_ok vdd vdd vdd 0 driver",
             "xbiasload bias_ok_logic bias_ok vdd_logic 0 sg13g2_buf_1",
             "xline padp padn farp farn line_14db",
             "xfarp farp farp_core vdd_far 0 pad",
             "xfarn farn farn_core vdd_far 0 pad",
             "rterm farp_core farn_core 100",
         })
        lines.push_back(line);
    for (auto &line : nodesets)
        lines.push_back(line);
    lines.push_back(".control");
    lines.push_back("option gmin=" + number(line_gmin));
    lines.push_back("save main padp padn bias_ok");
    lines.push_back("tran " + number(1e-12 / (1 << attempt)) + " " + number(stop) + " 0 " + number(10e-12 / (1 << attempt)));
    lines.push_back("wrdata " + name + "_pad.txt v(padp)-v(padn)");
    lines.push_back("wrdata " + name + "_bias.txt v(bias_ok)");
    lines.push_back(".endc");
    lines.push_back(".end");
    return lines;
}

std::vector<std::string> raw_nodesets(const std::string &path);

// The driver settled from en low with main high, post low and the replay's selects, as node sets for the
// driver's nodes and the near-end pads, read from the last point of the run's ascii raw file.
std::vector<std::string> settled_driver(const Settings &settings)
{
    const char *kit = std::getenv("PDK_ROOT");
    std::string stdcells = std::string(kit && *kit ? kit : "/opt/pdk") + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";
    std::string vdd = number(settings.vdd);
    std::string half = number(driver_settle_line_capacitance / 2);
    std::string name = "pad_settled";
    std::vector<std::string> lines = {
        "* driver settled from en low for the pad replay",
        ".include \"" + settings.header + "\"",
        ".include \"" + settings.netlist + "\"",
        ".include \"" + settings.root + "/ip/driver.sp\"",
        ".include \"" + stdcells + "\"",
        "vdriver vdd 0 " + vdd,
        "vlogic vdd_logic 0 " + vdd,
        "vfar vdd_far 0 " + vdd,
        "vmain main 0 " + vdd,
        "vpost post 0 0",
    };
    for (int bit = 0; bit < 5; ++bit)
        lines.push_back("vselect" + std::to_string(bit) + " sel" + std::to_string(bit) + " 0 " +
                        ((pad_select_code >> bit) & 1 ? vdd : std::string("0")));
    lines.push_back("venable enable_source 0 pwl(0 0 " + number(driver_settle_enable) + " 0 " + number(driver_settle_enable + edge) +
                    " " + vdd + ")");
    for (const std::string &line : {
             std::string("xenable en enable_source vdd_logic 0 sg13g2_buf_1"),
             std::string("xdriver main post sel0 sel1 sel2 sel3 sel4 en padp padn bias_ok vdd vdd vdd 0 driver"),
             std::string("xbiasload bias_ok_logic bias_ok vdd_logic 0 sg13g2_buf_1"),
             "rlinep padp farp " + number(driver_settle_line_resistance),
             "rlinen padn farn " + number(driver_settle_line_resistance),
             "clinep padp 0 " + half,
             "clinen padn 0 " + half,
             "cfarp farp 0 " + half,
             "cfarn farn 0 " + half,
             std::string("xfarp farp farp_core vdd_far 0 pad"),
             std::string("xfarn farn farn_core vdd_far 0 pad"),
             std::string("rterm farp_core farn_core 100"),
             std::string(".control"),
             "tran 1n " + number(driver_settle_stop) + " 0 " + number(driver_settle_step),
             "let cut-tstart = time[length(time) - 1] - " + number(driver_settle_span),
             std::string("cutout"),
             std::string("set filetype=ascii"),
             "write " + name + ".raw",
             std::string(".endc"),
             std::string(".end"),
         })
        lines.push_back(line);
    std::string folder = settings.run + "/";
    {
        std::ofstream deck(folder + name + ".sp");
        for (auto &line : lines)
            deck << line << '\n';
        if (!deck)
            throw std::runtime_error("cannot write " + folder + name + ".sp");
    }
    std::string command = "cd '" + settings.run + "' && ngspice -b " + name + ".sp > " + name + ".log 2>&1";
    int status = std::system(command.c_str());
    std::ifstream log_file(folder + name + ".log");
    std::string line;
    bool clean = bool(log_file);
    while (std::getline(log_file, line))
        if (line.find("Error") != std::string::npos || line.find("error:") != std::string::npos ||
            line.find("aborted") != std::string::npos || line.find("Timestep too small") != std::string::npos)
            clean = false;
    if (status != 0 || !clean)
        throw std::runtime_error("ngspice failed on the settled driver, see " + folder + name + ".log");
    return raw_nodesets(folder + name + ".raw");
}

// Node sets for the driver's nodes and the near-end pads from the last point of an ascii raw file.
std::vector<std::string> raw_nodesets(const std::string &path)
{
    std::ifstream raw(path);
    std::string line;
    int count = -1;
    std::vector<std::string> names;
    while (std::getline(raw, line)) {
        if (line.rfind("No. Variables:", 0) == 0)
            count = std::stoi(line.substr(14));
        if (line == "Variables:")
            break;
    }
    for (int i = 0; i < count && std::getline(raw, line); ++i) {
        std::istringstream words(line);
        std::string index, name;
        words >> index >> name;
        names.push_back(name);
    }
    while (std::getline(raw, line) && line != "Values:") {
    }
    std::vector<std::string> values;
    std::string word;
    while (raw >> word)
        values.push_back(word);
    if (count < 2 || int(names.size()) != count || values.empty() || values.size() % (count + 1) != 0)
        throw std::runtime_error("the settled driver's raw file " + path + " holds no whole point");
    std::size_t last = values.size() - (count + 1);
    std::vector<std::string> nodesets;
    bool centre = false;
    for (int i = 1; i < count; ++i) {
        const std::string &name = names[i];
        if (name.size() < 4 || name.rfind("v(", 0) != 0 || name.find('#') != std::string::npos)
            continue;
        std::string node = name.substr(2, name.size() - 3);
        if (node.rfind("xdriver.", 0) != 0 && node != "padp" && node != "padn")
            continue;
        double voltage = std::stod(values[last + 1 + i]);
        if (!std::isfinite(voltage))
            throw std::runtime_error("the settled driver gives " + node + " = " + values[last + 1 + i]);
        centre = centre || node == "xdriver.ct";
        nodesets.push_back(".nodeset v(" + node + ")=" + values[last + 1 + i]);
    }
    if (!centre)
        throw std::runtime_error("the settled driver in " + path + " holds no centre tap");
    return nodesets;
}

// The node voltages of a batch run's initial transient solution, read from its log as node sets. ngspice's
// warnings can break into the table; a broken line is left out, which only slows the search the sets start.
std::vector<std::string> operating_point(const std::string &log_path)
{
    std::ifstream log_file(log_path);
    std::string line;
    while (std::getline(log_file, line))
        if (line.rfind("Initial Transient Solution", 0) == 0)
            break;
    std::vector<std::string> nodesets;
    while (std::getline(log_file, line) && line.rfind("No. of Data Rows", 0) != 0) {
        std::istringstream words(line);
        std::string node, value, rest;
        double voltage;
        if (!(words >> node >> value) || (words >> rest) || node.find('#') != std::string::npos)
            continue;
        std::istringstream number_text(value);
        if (number_text >> voltage && number_text.eof())
            nodesets.push_back(".nodeset v(" + node + ")=" + value);
    }
    if (nodesets.empty())
        throw std::runtime_error("no initial transient solution in " + log_path);
    return nodesets;
}

// one polarity through the driver and line in batch ngspice; the pad's even-odd at its own mean level.
// The operating point's search starts from nodesets, and the one found replaces them.
duty::Stretch pad_stretch(const Settings &settings, const std::string &name, const Waves &waves,
                          std::vector<std::string> &nodesets, int &reruns)
{
    double vdd = settings.vdd;
    double start = duty::high_middle(waves.main, period, vdd / 2);
    int periods = pad_skip_periods + pad_periods + 1;
    double from = pad_hold + pad_skip_periods * period;
    double to = from + pad_periods * period;

    // main and post keep the same times: post's edges come one UI after main's, at main's next edges, and
    // corners a picosecond apart cut ngspice's time step at each
    auto sources = duty::simplify({duty::replay(waves.main, period, start, pad_hold, periods),
                                   duty::replay(waves.post, period, start, pad_hold, periods)},
                                  replay_tolerance);
    const auto &main = sources[0];
    const auto &post = sources[1];
    std::string folder = settings.run + "/";

    // In one mismatch sample at tt the transient stopped with a time step too small at a corner of the sources
    // in the middle of an edge; a replay that stops runs again at half the time steps.
    std::string file;
    for (int attempt = 0;; ++attempt) {
        file = name + (attempt ? "_rerun" : "");
        {
            std::ofstream deck(folder + file + ".sp");
            for (auto &line : pad_deck(settings, name, main, post, nodesets, to + 20e-12, attempt))
                deck << line << '\n';
            if (!deck)
                throw std::runtime_error("cannot write " + folder + file + ".sp");
        }
        std::string command = "cd '" + settings.run + "' && ngspice -b " + file + ".sp > " + file + ".log 2>&1";
        int status = std::system(command.c_str());
        std::ifstream log_file(folder + file + ".log");
        std::string line;
        bool clean = bool(log_file);
        while (std::getline(log_file, line))
            if (line.find("Error") != std::string::npos || line.find("error:") != std::string::npos ||
                line.find("aborted") != std::string::npos || line.find("Timestep too small") != std::string::npos)
                clean = false;
        if (status == 0 && clean)
            break;
        if (attempt + 1 == pad_attempts)
            throw std::runtime_error("ngspice failed on the pad replay, see " + folder + file + ".log");
        std::cerr << "the pad replay " << name << " stopped short in ngspice (see " << file << ".log), run again\n";
        ++reruns;
    }
    nodesets = operating_point(folder + file + ".log");

    auto pad = duty::read_trace(folder + name + "_pad.txt");
    auto bias = duty::read_trace(folder + name + "_bias.txt");
    if (pad.time.back() < to)
        throw std::runtime_error("the pad replay " + name + " ended early");
    for (std::size_t i = 0; i < bias.time.size(); ++i)
        if (bias.time[i] >= from && bias.time[i] <= to && bias.value[i] < vdd / 2)
            throw std::runtime_error("bias_ok was low during the measured periods of " + name);

    // main starts high, so the pad's static level tells whether the driver inverts
    double held = duty::value_at(pad, pad_hold / 2);
    if (std::fabs(held) < pad_min_static)
        throw std::runtime_error("the pad does not follow main's static level in " + name);
    bool inverted = held < 0;
    double middle = duty::mean_between(pad, from, to);
    auto widths = duty::level_widths(pad, middle, from, to);
    auto stretch = duty::even_odd_of_widths(widths, waves.even_high, inverted);
    std::cerr << name << ": pad at " << middle * 1e3 << " mV, high " << widths.high * 1e12 << " ps, low "
              << widths.low * 1e12 << " ps, even-odd " << stretch.even_odd * 1e12 << " ps, " << cpu_seconds()
              << " CPU s\n";
    return stretch;
}

void write_trace(const std::string &path, const duty::Trace &trace)
{
    std::FILE *file = std::fopen(path.c_str(), "w");
    if (!file)
        throw std::runtime_error("cannot write " + path);
    for (std::size_t i = 0; i < trace.time.size(); ++i)
        std::fprintf(file, "%.9e %.9e\n", trace.time[i], trace.value[i]);
    if (std::fclose(file) != 0)
        throw std::runtime_error("cannot write " + path);
}

// both polarities through the driver and line, one at a time; the folded waves stay in the run folder
duty::EvenOdd pad_even_odd(const Settings &settings, const Waves (&stretches)[2], int &reruns)
{
    for (const auto &waves : stretches) {
        std::string name = settings.run + "/" + replay_names[waves.even_high ? 0 : 1];
        write_trace(name + "_main_wave.txt", waves.main);
        write_trace(name + "_post_wave.txt", waves.post);
    }
    // Both replays hold main high and post low through the hold. The first's search starts from the settled
    // driver, and the second's from the first's operating point: its search takes 6 iterations instead of about
    // 1400, and moved a polarity's even-odd by 0.0005 ps at tt.
    std::vector<std::string> nodesets = settled_driver(settings);
    duty::Stretch found[2];
    for (int k = 0; k < 2; ++k)
        found[k] = pad_stretch(settings, replay_names[stretches[k].even_high ? 0 : 1], stretches[k], nodesets, reruns);
    return duty::even_odd_both(found[0], found[1]);
}

void print_even_odd(const std::string &place, const duty::EvenOdd &even_odd)
{
    std::printf("even_odd%s_even_high_signed_ps = %.4g\n", place.c_str(), even_odd.even_high * 1e12);
    std::printf("even_odd%s_even_low_signed_ps = %.4g\n", place.c_str(), even_odd.even_low * 1e12);
    std::printf("even_odd%s_signed_ps = %.4g\n", place.c_str(), even_odd.mean * 1e12);
    std::printf("even_odd%s_ps = %.4g\n", place.c_str(), std::fabs(even_odd.mean) * 1e12);
}
}

int main(int argc, char **argv)
{
    try {
        Settings settings;
        settings.header = environment("SIGNOFF_HEADER");
        settings.netlist = environment("SIGNOFF_NETLIST");
        settings.run = environment("SIGNOFF_DIR");
        settings.vdd = std::stod(environment("SIGNOFF_VDD"));
        settings.root = std::filesystem::current_path().string();

        // --pad runs the pad replay again from the folded waves that an earlier run left in SIGNOFF_DIR
        if (argc == 2 && std::string(argv[1]) == "--pad") {
            Waves stretches[2];
            for (int k = 0; k < 2; ++k) {
                stretches[k].even_high = k == 0;
                std::string name = settings.run + "/" + replay_names[k];
                stretches[k].main = duty::read_trace(name + "_main_wave.txt");
                stretches[k].post = duty::read_trace(name + "_post_wave.txt");
            }
            double before = cpu_seconds();
            int reruns = 0;
            duty::EvenOdd pad = pad_even_odd(settings, stretches, reruns);
            print_even_odd("", pad);
            std::printf("reruns = %d\n", reruns);
            std::printf("cpu_pad_s = %.4g\n", cpu_seconds() - before);
            return 0;
        }
        if (argc != 1)
            throw std::runtime_error("usage: duty [--pad]");
        settings.input_duty = std::stod(environment("SIGNOFF_DUTY"));
        if (!(settings.input_duty > 0.2 && settings.input_duty < 0.8))
            throw std::runtime_error("SIGNOFF_DUTY outside 0.2 to 0.8");

        // the comparator's offsets first, so the corrector's codes far from both thresholds can end early
        duty::Spice spice(settings.run + "/duty_spice.log");
        Figures figures = characterise(spice, settings, nullptr);
        std::cerr << "offsets " << figures.offset[0] * 1e3 << " and " << figures.offset[1] * 1e3 << " mV, " << cpu_seconds()
                  << " CPU s\n";

        int path_number = spice.load(path_circuit(settings));
        Path path(spice, path_number, settings.vdd);
        path.thresholds = {figures.offset[0], figures.offset[1]};

        // the corrector at the codes that shape the filter step; the second is the search's first code
        std::map<int, Setting> settings_at;
        Shape shapes[2][2];
        for (int k = 0; k < 2; ++k) {
            int code = shape_codes[k];
            Setting setting = path.settle_at(code, shape_settle_periods[k], false);
            report(code, setting);
            if (setting.settled)
                settings_at[code] = setting;
            auto [ckp, ckn] = path.clocks();
            double from = path.boundary - (shape_periods + 0.9) * period;
            shapes[k][0] = clock_shape(ckp, ckp, settings.vdd, from, shape_periods);
            shapes[k][1] = clock_shape(ckn, ckp, settings.vdd, from, shape_periods);
        }
        Figures filter_figures = characterise(spice, settings, shapes);
        figures.filter = filter_figures.filter;
        std::cerr << "filter " << figures.filter.tau1 * 1e9 << " and " << figures.filter.tau2 * 1e9 << " ns, settling "
                  << figures.filter.settling * 1e9 << " ns, ripple " << figures.filter.ripple * 1e3 << " mV, "
                  << cpu_seconds() << " CPU s\n";

        model::Detector detector;
        detector.tau1_s = figures.filter.tau1;
        detector.tau2_s = figures.filter.tau2;
        detector.ripple_v = figures.filter.ripple;
        detector.offset_v[0] = -figures.offset[0];
        detector.offset_v[1] = figures.offset[1];
        detector.vdd = settings.vdd;
        model::Startup startup;
        startup.delay_s = 1e-6;

        // the loop's detector sees the mean of ckp less ckn, so the duty it is given is the one whose
        // (2 duty - 1) vdd is that mean
        auto duty_of = [&](int code) {
            auto found = settings_at.find(code);
            if (found == settings_at.end()) {
                found = settings_at.emplace(code, path.settle_at(code)).first;
                report(code, found->second);
            }
            return 0.5 + found->second.difference / (2 * settings.vdd);
        };
        duty::Loop loop(detector, startup, duty_of);
        duty::Search search = loop.calibrate(max_cycles);
        if (!search.done && !search.timeout)
            throw std::runtime_error("the calibration did not end");

        // the search's applied code is the midpoint of its two flips, which it may never have strobed
        if (!settings_at.count(search.applied_code)) {
            settings_at[search.applied_code] = path.settle_at(search.applied_code, max_settle_periods, false);
            report(search.applied_code, settings_at[search.applied_code]);
        }
        duty::EvenOdd even_odd = path.even_odd_at(search.applied_code);
        double before_pad = cpu_seconds();
        int pad_reruns = 0;
        duty::EvenOdd pad = pad_even_odd(settings, path.stretches, pad_reruns);
        double seconds = cpu_seconds();

        std::printf("offset_mv_swap0 = %.4g\n", figures.offset[0] * 1e3);
        std::printf("offset_mv_swap1 = %.4g\n", figures.offset[1] * 1e3);
        std::printf("tau1_ns = %.4g\n", figures.filter.tau1 * 1e9);
        std::printf("tau2_ns = %.4g\n", figures.filter.tau2 * 1e9);
        std::printf("settling_ns = %.4g\n", figures.filter.settling * 1e9);
        std::printf("ripple_mv = %.4g\n", figures.filter.ripple * 1e3);
        std::printf("ripple_abs_mv = %.4g\n", std::fabs(figures.filter.ripple) * 1e3);
        std::printf("codes_simulated = %d\n", path.codes_run);
        std::printf("flip_code_swap0 = %d\n", search.flip_code[0]);
        std::printf("flip_code_swap1 = %d\n", search.flip_code[1]);
        std::printf("applied_code = %d\n", search.applied_code);
        std::printf("cal_saturated = %d\n", search.saturated ? 1 : 0);
        std::printf("cal_timeout = %d\n", search.timeout ? 1 : 0);
        std::printf("ckp_duty_at_applied_pct = %.5g\n", path.ckp_duty * 100);
        std::printf("ckp_high_at_applied_ps = %.5g\n", path.ckp_duty * period * 1e12);
        std::printf("difference_at_applied_mv = %.4g\n", settings_at.at(search.applied_code).difference * 1e3);
        print_even_odd("", pad);
        print_even_odd("_main", even_odd);
        std::printf("even_odd_path_signed_ps = %.4g\n", (pad.mean - even_odd.mean) * 1e12);
        std::printf("reruns = %d\n", figures.reruns + filter_figures.reruns + path.restarts + pad_reruns);
        std::printf("cpu_s = %.4g\n", seconds);
        std::printf("cpu_path_s = %.4g\n", double(std::clock()) / CLOCKS_PER_SEC);
        std::printf("cpu_pad_s = %.4g\n", seconds - before_pad);
        return search.timeout ? 1 : 0;
    } catch (const std::exception &error) {
        std::cerr << "duty: " << error.what() << '\n';
        return 1;
    }
}
