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
constexpr double filter_preset = 0.3;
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

// Each code that the path circuit runs is held hold_periods periods of ckp after its pins change, and its figure is
// the mean of ckp less ckn over the last read_periods of them, one whole cycle of the divider, whose four-period
// wobble of 0.33 to 0.45 mV that mean takes out. No code waits for periods to agree. hold_periods is the
// corrector's settle count: in its bench's glitch run at ss_1v14_125c (schematic, the corrector with its open
// units' plates held), the mean of ckp less ckn over every divider cycle ending 8 periods after the pins changed
// lay within 0.25 mV of the settled one for steps of one code and 0 to 128, and 9 periods after for every
// jump across the range but the one from 255 to 0, which took 10 once the flops took ckp and ckn and which the
// search never makes.
constexpr int hold_periods = 9;
constexpr int read_periods = 4;

// A search code whose reading after clear_periods lies clear of both comparator thresholds ends there, a fixed
// count too, because only its side of each threshold reaches the loop. Read over periods 4 to 7 against periods 5
// to 8, the search's codes moved by up to 3.3% of their step from the code before at ss_1v14_125c and 42% input,
// 2.4% at ff_1v26_m40c and 0.5% at tt (duty runs, schematic), so a code is clear where each threshold lies more than
// clear_share of that step plus clear_margin from its reading. The search's first code and the applied one hold
// the whole count.
constexpr int clear_periods = 7;
constexpr double clear_share = 0.08;
constexpr double clear_margin = 1e-3;

// The path circuit starts from its operating point at the search's first code, the logic's reset code, whose
// clocks also shape the filter step; first_stop is where the path looks for ckp's first edges.
constexpr int start_code = 128;
constexpr double first_stop = 3.2e-9;
constexpr int shape_periods = 2;
constexpr int swap_periods = 2;
constexpr int path_restarts = 2;
constexpr long max_cycles = 8192;

// The pad circuit starts from its operating point at the code, with every node where the same circuit's settled
// run left it, and the clock input starts at clock_start. Its first stretch starts on the path's phase at least
// pad_settle_periods periods later: from the operating point ckp and ckn first come within about 0.5 mV of their
// later mean in the fifth period of the clock input (duty run at tt and 45% input, schematic). Each polarity's
// stretch is five periods, the fewest in which main shows four even and four odd unit intervals. The pad lags main
// by 470 ps at tt and 680 ps at ss; pad_lag bounds that lag and is the transient's run after the second stretch.
constexpr double clock_start = 0.2e-9;
constexpr int pad_settle_periods = 5;
constexpr int pad_periods = 5;
constexpr double pad_lag = 1.2e-9;
constexpr double pad_step = 10e-12;
constexpr double pad_min_static = 20e-3;
constexpr int pad_attempts = 2;

// every segment on main, so the pad's edges come from main alone and the post-cursor only loads the selects
constexpr int pad_select_code = 0;

// The driver's operating point with en high failed gmin and source stepping in decks with the redesigned
// replica's level drivers and the line's T elements, at tt and ff and in mismatch samples. The pad circuit
// therefore starts from a settled run of itself: the same lines in the same order, so that in a mismatch sample
// every device takes the same draw from the header's seed, with the clock input held low, main's and post's
// inputs static, en rising at driver_settle_enable, and the line stood in by its resistance and capacitance,
// which draw nothing. Its last point gives every node of the pad circuit a node set, and the replica's dwell, the
// charge that an operating point cannot know, an initial condition. The pad circuit runs at the line's gmin of
// 100 pS, as the benches in Python do (the settled driver in benches/common.py).
constexpr double driver_settle_line_resistance = 8.4;
constexpr double driver_settle_line_capacitance = 121e-12;
constexpr double driver_settle_enable = 20e-9;
constexpr double driver_settle_stop = 2.5e-6;
constexpr double driver_settle_step = 10e-9;
constexpr double driver_settle_span = 30e-9;
constexpr double line_gmin = 1e-10;
const std::vector<std::string> settled_held = {"xdriver.xreplica.dwell"};
const std::vector<std::string> settled_needed = {"xdriver.ct", "bias_ok", "padp", "padn", "main", "post"};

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

// The clock input, the clocking, the detector and both 2:1 stages, at code, with the sources of even and odd
// behind 1k for a 1010 stream; feed and loads go in before the clocking and after the clocks' wires. The path
// circuit and the pad circuit share these lines in this order, so that in a mismatch sample both take the draws
// for these devices in the same order from the header's seed.
std::vector<std::string> clock_path(const Settings &settings, const std::string &title,
                                    const std::vector<std::string> &levels, int code, const std::string &even,
                                    const std::string &odd, const std::vector<std::string> &feed,
                                    const std::vector<std::string> &loads, double start = clock_start)
{
    std::string vdd = number(settings.vdd);
    double high = settings.input_duty * period - edge;
    std::vector<std::string> lines = {
        "* " + title,
        ".include \"" + settings.header + "\"",
        ".include \"" + settings.netlist + "\"",
    };
    for (const auto &level : levels)
        lines.push_back(".include \"" + level + "\"");
    for (const std::string &line : {
             "vsupply vdd 0 " + vdd,
             "vclock clock_source 0 pulse(0 " + vdd + " " + number(start) + " " + number(edge) + " " + number(edge) + " " +
                 number(high) + " " + number(period) + ")",
             std::string("rclock clock_source ck_pad 50"),
             std::string("cclock ck_pad 0 150f"),
             std::string("vlow low 0 0"),
             "vhigh high 0 " + vdd,
             std::string("rreset low rst 1k"),
             std::string("rswap low swap 1k"),
             std::string("rstrobe low strobe 1k"),
             "veven even_source 0 " + even,
             std::string("reven even_source even 1k"),
             "vodd odd_source 0 " + odd,
             std::string("rodd odd_source odd 1k"),
         })
        lines.push_back(line);
    lines.insert(lines.end(), feed.begin(), feed.end());
    for (const std::string &line : {
             std::string("xclocking ck_pad code7 code6 code5 code4 code3 code2 code1 code0 rst ckp ckn c625p c625n c312p c312n vdd vdd vdd 0 clocking"),
             std::string("xdetector ckp ckn swap strobe det_out vdd 0 duty_detector"),
             std::string("xmain even odd ckp ckn main main_odd vdd 0 latch_mux drive=3"),
             std::string("xpost main_odd even ckp ckn post post_unused vdd 0 latch_mux drive=3"),
             std::string("xwireckp ckp 0 cparasitic c=6f"),
             std::string("xwireckn ckn 0 cparasitic c=6f"),
         })
        lines.push_back(line);
    lines.insert(lines.end(), loads.begin(), loads.end());
    for (int bit = 0; bit < 8; ++bit) {
        std::string name = std::to_string(bit);
        lines.push_back("vcode" + name + " code" + name + "_source 0 " + ((code >> bit) & 1 ? vdd : std::string("0")));
        lines.push_back("rcode" + name + " code" + name + "_source code" + name + " 1k");
        lines.push_back("xwirecode" + name + " code" + name + " 0 cparasitic c=20f");
    }
    return lines;
}

// the search's circuit, the driver stood in by one segment select and the others' gate load
std::vector<std::string> path_circuit(const Settings &settings)
{
    auto lines = clock_path(settings, "duty path", {settings.root + "/ip/clocking.sp"}, start_code, number(settings.vdd), "0",
                            {"rselect low select 1k"},
                            {"xwiremain main 0 cparasitic c=15f", "xwirepost post 0 cparasitic c=15f"});

    // one of the driver's five segment selects, the other four as the gate load they put on main
    // and post (about 1.6 fF each), which saves a seventh of the devices in every time step
    for (const char *line : {
             "xselect main post select d vdd 0 seg_select",
             "xwired d 0 cparasitic c=2f",
             "xgatesmain main 0 cparasitic c=6.4f",
             "xgatespost post 0 cparasitic c=6.4f",
         })
        lines.push_back(line);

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

struct Setting {
    double difference = 0;
    double ckp_duty = 0;
    bool early = false;
    std::vector<double> means;
};

// the path circuit's transient runs on from code to code
class Path {
public:
    Path(duty::Spice &spice_in, int circuit_in, double vdd_in) : spice(spice_in), circuit(circuit_in), vdd(vdd_in) {}

    // holds code for hold_periods periods of ckp after its pins change and reads its mean ckp less ckn over the
    // last read_periods of them
    Setting hold(int code, bool may_end_early = false)
    {
        for (int attempt = 0;; ++attempt) {
            try {
                return hold_once(code, may_end_early);
            } catch (const duty::SpiceError &error) {
                recover(error, attempt);
            }
        }
    }

    // the differences at which the comparator's decision changes in each order, once known
    std::vector<double> thresholds;

    // ckp and ckn of the code just run
    std::pair<duty::Trace, duty::Trace> clocks() { return {trace("ckp"), trace("ckn")}; }

    double boundary = 0;
    int codes_run = 0;
    int periods_run = 0;
    int restarts = 0;

    // the phase within a period of ckp at which the path's codes change, which the pad circuit's stretches keep
    double phase() const { return std::fmod(boundary, period); }

private:
    duty::Spice &spice;
    int circuit;
    double vdd;
    bool started = false;
    bool source_stepping = false;
    std::string plot;
    int current_code = -1;

    bool has_last = false;
    double last_difference = 0;

    Setting hold_once(int code, bool may_end_early)
    {
        begin_code(code);
        double change = boundary;
        Setting setting;
        if (may_end_early && has_last && !thresholds.empty()) {
            run_to(change + clear_periods * period);
            setting = read(clear_periods);
            double bound = clear_share * std::fabs(setting.difference - last_difference) + clear_margin;
            setting.early = true;
            for (double threshold : thresholds)
                setting.early = setting.early && std::fabs(setting.difference - threshold) > bound;
        }
        if (!setting.early) {
            run_to(change + hold_periods * period);
            setting = read(hold_periods);
        }
        periods_run += int(setting.means.size());
        has_last = true;
        last_difference = setting.difference;
        return setting;
    }

    Setting read(int periods)
    {
        auto ckp = trace("ckp"), ckn = trace("ckn");
        Setting setting;
        setting.means = duty::period_means(ckp, ckn, boundary, period, periods);
        setting.difference = duty::hold_reading(setting.means, read_periods);
        setting.ckp_duty = duty::duty_cycle(ckp, vdd / 2, boundary - (read_periods + 0.9) * period, read_periods - 1);
        return setting;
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
    void begin_code(int code)
    {
        spice.select(circuit);
        for (int bit = 0; bit < 8; ++bit)
            spice.command("alter vcode" + std::to_string(bit) + " dc = " + number((code >> bit) & 1 ? vdd : 0.0));
        ++codes_run;
        current_code = code;
        if (started)
            return;

        // the time step is held to 10 ps: at 100 ps the current-starved ramps of the corrector
        // came out up to 18 ps off and jittered by 15 ps from period to period
        // delete all also drops save entries, so the vectors to keep are named after it
        spice.command("delete all");
        spice.command("save ckp ckn");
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
              << setting.difference * 1e3 << " mV over the last " << read_periods << " of " << setting.means.size()
              << " periods" << (setting.early ? ", clear of both thresholds" : "") << ", " << cpu_seconds() << " CPU s, means";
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

// The detector's filter stepped to the clocks of the path's first code from averages preset filter_preset below
// their difference, about the step from code 0 to code 128. The filter is passive, so the step's size barely
// moves its poles; only the loop model reads them, and after the logic's 64 settling cycles of clk312 (205 ns)
// a step's residue is microvolts. The ripple is read at the clocks of that code.
Filter filter_step(duty::Spice &spice, int circuit, const Shape shape[2], double vdd, int &reruns)
{
    spice.select(circuit);

    Filter filter;
    {
        // the filter settles on the preset averages, then the code's clocks start
        double wave_start = replay_start + period / 2;
        double start_p = shape_mean(shape[0], vdd) - filter_preset / 2;
        double start_n = shape_mean(shape[1], vdd) + filter_preset / 2;
        spice.select(circuit);
        spice.command("alter vswap dc = 0");
        spice.command("alter @vckpwave[pulse] = [ " + pulse(shape[0], vdd, wave_start) + " ]");
        spice.command("alter @vcknwave[pulse] = [ " + pulse(shape[1], vdd, wave_start) + " ]");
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
        std::cerr << "filter step ended at " << difference.time.back() * 1e9 << " ns\n";
        auto samples = duty::strobe_samples(difference, wave_start + strobe_phase, strobe_period);
        if (int(samples.size()) < 2 * final_strobes)
            throw std::runtime_error("too few strobes in the filter step");
        double final_value = 0;
        for (int k = int(samples.size()) - final_strobes; k < int(samples.size()); ++k)
            final_value += samples[k].second / final_strobes;
        double initial = difference.value.front();
        filter.settling = duty::settling_time(samples, replay_start, final_value, settle_band, final_strobes);
        auto [tau1, tau2] = duty::fit_poles(samples, replay_start, initial, final_value);
        filter.tau1 = tau1;
        filter.tau2 = tau2;

        // ripple: the strobed value against the mean over whole periods of the same window
        double from = samples[samples.size() - final_strobes].first - strobe_phase;
        double to = from + (final_strobes - 1) * strobe_period;
        double mean = 0;
        int points = 64 * int(std::round((to - from) / period));
        for (int k = 0; k < points; ++k)
            mean += duty::value_at(difference, from + (to - from) * (k + 0.5) / points) / points;
        filter.ripple = final_value - mean;
        spice.command("destroy " + spice.current_plot());
    }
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
// periods of the corrector's settling. With no shape only the comparator's offsets are found.
Figures characterise(duty::Spice &spice, const Settings &settings, const Shape *shape)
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
            if (shape) {
                figures.filter = filter_step(spice, circuit, shape, settings.vdd, figures.reruns);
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

std::string kit_stdcells()
{
    const char *kit = std::getenv("PDK_ROOT");
    return std::string(kit && *kit ? kit : "/opt/pdk") + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";
}

// Writes name.sp in the run folder and runs it in batch ngspice; false when ngspice failed or reported an error,
// which its log name.log then holds.
bool run_batch(const Settings &settings, const std::string &name, const std::vector<std::string> &lines)
{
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
    return status == 0 && clean;
}

// The one circuit from the clock input to the far end at code: the path circuit's clock path and 2:1 stages,
// the driver with its five segment selects at pad_select_code, predrivers, bridge and replica, the 14 dB line
// and the far end's pads and termination, as the lane wires them. Even and odd swap at the timing's swap as the
// path circuit's static inputs did, one edge long behind their 1k. Its operating point's search starts from
// start, the settled run's last point.
//
// With settle set it is the settled run of the same circuit instead: the clock input held low, even and odd
// static at their starting levels, en rising at driver_settle_enable, and the line stood in by its resistance
// and capacitance, for driver_settle_stop at steps of up to driver_settle_step, whose last point it writes to
// pad_settled.raw. Both take their devices in the same order, so a mismatch sample draws the same devices.
std::vector<std::string> pad_circuit(const Settings &settings, int code, const duty::StretchTiming &timing,
                                     const std::vector<std::string> &start, bool settle, int attempt)
{
    std::string vdd = number(settings.vdd);
    std::string swap = number(timing.swap), swapped = number(timing.swap + edge);
    std::string even = settle ? vdd : "pwl(0 " + vdd + " " + swap + " " + vdd + " " + swapped + " 0)";
    std::string odd = settle ? std::string("0") : "pwl(0 0 " + swap + " 0 " + swapped + " " + vdd + ")";
    auto lines = clock_path(settings, settle ? "clock input to far end, settled from en low" : "clock input to far end",
                            {settings.root + "/ip/clocking.sp", settings.root + "/ip/driver.sp",
                             settings.root + "/channel/line_14db.sp", kit_stdcells()},
                            code, even, odd, {}, {}, settle ? 1.0 : clock_start);
    lines.push_back("vlogic vdd_logic 0 " + vdd);
    lines.push_back("vfar vdd_far 0 " + vdd);
    for (int bit = 0; bit < 5; ++bit)
        lines.push_back("vselect" + std::to_string(bit) + " sel" + std::to_string(bit) + " 0 " +
                        ((pad_select_code >> bit) & 1 ? vdd : std::string("0")));
    lines.push_back(settle ? "venable enable_source 0 pwl(0 0 " + number(driver_settle_enable) + " 0 " +
                                 number(driver_settle_enable + edge) + " " + vdd + ")"
                           : "venable enable_source 0 " + vdd);
    for (const char *line : {
             "xenable en enable_source vdd_logic 0 sg13g2_buf_1",
             "xdriver main post sel0 sel1 sel2 sel3 sel4 en padp padn bias_ok vdd vdd vdd 0 driver",
             "xbiasload bias_ok_logic bias_ok vdd_logic 0 sg13g2_buf_1",
         })
        lines.push_back(line);
    if (settle) {
        std::string half = number(driver_settle_line_capacitance / 2);
        for (const std::string &line : {
                 "rlinep padp farp " + number(driver_settle_line_resistance),
                 "rlinen padn farn " + number(driver_settle_line_resistance),
                 "clinep padp 0 " + half,
                 "clinen padn 0 " + half,
                 "cfarp farp 0 " + half,
                 "cfarn farn 0 " + half,
             })
            lines.push_back(line);
    } else {
        lines.push_back("xline padp padn farp farn line_14db");
    }
    for (const char *line : {
             "xfarp farp farp_core vdd_far 0 pad",
             "xfarn farn farn_core vdd_far 0 pad",
             "rterm farp_core farn_core 100",
         })
        lines.push_back(line);
    lines.insert(lines.end(), start.begin(), start.end());

    // The code register holds its state while ckn is high, as it is at the operating point, where gmin stepping
    // left it at zero whatever its node sets. An initial condition on each master latch loads the code, so the
    // corrector starts where the code sets it.
    for (int bit = 0; bit < 8; ++bit)
        lines.push_back(".ic v(xclocking.xcorrector.xf" + std::to_string(bit) + ".m)=" + ((code >> bit) & 1 ? vdd : "0"));
    if (settle) {
        for (const std::string &line : {
                 std::string(".control"),
                 "tran 1n " + number(driver_settle_stop) + " 0 " + number(driver_settle_step),
                 "let cut-tstart = time[length(time) - 1] - " + number(driver_settle_span),
                 std::string("cutout"),
                 std::string("set filetype=ascii"),
                 std::string("write pad_settled.raw"),
                 std::string(".endc"),
                 std::string(".end"),
             })
            lines.push_back(line);
        return lines;
    }
    double step = pad_step / (1 << attempt);
    for (const std::string &line : {
             std::string(".control"),
             "option gmin=" + number(line_gmin),
             std::string("save ckp ckn main padp padn bias_ok"),
             "tran " + number(step / 10) + " " + number(timing.stop) + " 0 " + number(step),
             std::string("wrdata pad_ckp.txt v(ckp)"),
             std::string("wrdata pad_ckn.txt v(ckn)"),
             std::string("wrdata pad_main.txt v(main)"),
             std::string("wrdata pad_pad.txt v(padp)-v(padn)"),
             std::string("wrdata pad_bias.txt v(bias_ok)"),
             std::string(".endc"),
             std::string(".end"),
         })
        lines.push_back(line);
    return lines;
}

struct PadRun {
    duty::EvenOdd pad, main;
    double pad_pwd = 0;
    double ckp_duty = 0;
};

struct PadStretch {
    duty::Stretch pad, main;
    double high_low = 0;
};

// The even-odd and the high less low unit interval at the near-end pad of one polarity's stretch, from its
// crossings at its own mean level, and main's even-odd over the same stretch; the pad's stretch is main's moved
// by the path's delay.
PadStretch pad_stretch(const duty::Trace &main, const duty::Trace &ckp, const duty::Trace &pad, double vdd,
                       bool inverted, double delay, double from, double to, const char *name)
{
    PadStretch found;
    found.main = duty::even_odd(main, vdd / 2, ckp, vdd / 2, from, to);
    double middle = duty::mean_between(pad, from + delay, to + delay);
    auto widths = duty::level_widths(pad, middle, from + delay, to + delay);
    found.pad = duty::even_odd_of_widths(widths, found.main.even_high, inverted);
    found.high_low = widths.high - widths.low;
    std::cerr << name << ": main even-odd " << found.main.even_odd * 1e12 << " ps, pad at " << middle * 1e3
              << " mV, high " << widths.high * 1e12 << " ps, low " << widths.low * 1e12 << " ps, even-odd "
              << found.pad.even_odd * 1e12 << " ps\n";
    return found;
}

// the time from main's first crossing to the pad's, both leaving their static levels at the stream's start
double pad_delay(const duty::Trace &main, const duty::Trace &pad, double vdd)
{
    auto first = [](const duty::Trace &trace, double level, double after) {
        double found = -1;
        for (bool rising : {true, false})
            for (double time : duty::crossings(trace, level, rising))
                if (time > after) {
                    if (found < 0 || time < found)
                        found = time;
                    break;
                }
        return found;
    };
    double from = first(main, vdd / 2, 0);
    double to = from < 0 ? -1 : first(pad, 0, from);
    if (from < 0 || to < 0 || to - from > pad_lag)
        throw std::runtime_error("the pad does not follow main within " + number(pad_lag * 1e12) + " ps");
    return to - from;
}

// the pad circuit at code after the settled driver; a run that stops runs again at half the time steps
PadRun pad_run(const Settings &settings, int code, double phase, int &reruns, double &settled_seconds)
{
    double vdd = settings.vdd;
    auto timing = duty::stretch_timing(phase, period, clock_start, pad_settle_periods, pad_periods, swap_periods, pad_lag);
    double before = cpu_seconds();
    if (!run_batch(settings, "pad_settled", pad_circuit(settings, code, timing, {}, true, 0)))
        throw std::runtime_error("ngspice failed on the pad circuit's settled run, see " + settings.run + "/pad_settled.log");
    auto start = duty::settled_start(settings.run + "/pad_settled.raw", settled_held, settled_needed);
    settled_seconds = cpu_seconds() - before;
    std::string name = "pad_circuit";
    for (int attempt = 0;; ++attempt) {
        std::string file = name + (attempt ? "_rerun" : "");
        if (run_batch(settings, file, pad_circuit(settings, code, timing, start, false, attempt)))
            break;
        if (attempt + 1 == pad_attempts)
            throw std::runtime_error("ngspice failed on the pad circuit, see " + settings.run + "/" + file + ".log");
        std::cerr << "the pad circuit stopped short in ngspice (see " << file << ".log), run again\n";
        ++reruns;
    }
    std::string folder = settings.run + "/";
    auto ckp = duty::read_trace(folder + "pad_ckp.txt");
    auto ckn = duty::read_trace(folder + "pad_ckn.txt");
    auto main = duty::read_trace(folder + "pad_main.txt");
    auto pad = duty::read_trace(folder + "pad_pad.txt");
    auto bias = duty::read_trace(folder + "pad_bias.txt");
    for (std::size_t i = 0; i < bias.time.size(); ++i)
        if (bias.time[i] >= timing.first && bias.value[i] < vdd / 2)
            throw std::runtime_error("bias_ok was low during the pad circuit's stretches");

    // the pad's static level at the operating point against main's tells whether the driver inverts
    double held = pad.value.front();
    if (std::fabs(held) < pad_min_static || std::fabs(main.value.front() - vdd / 2) < vdd / 4)
        throw std::runtime_error("the pad circuit starts with main or the pad between its levels");
    bool inverted = (held < 0) == (main.value.front() > vdd / 2);

    // the corrector's clocks period by period, against the path's settled difference at the code
    std::cerr << "pad circuit at code " << code << ": mean ckp less ckn";
    for (double from = timing.first - 3 * period; from + period <= timing.end + 1e-15; from += period)
        std::cerr << ' ' << std::round((duty::mean_between(ckp, from, from + period) -
                                        duty::mean_between(ckn, from, from + period)) * 1e5) / 1e2;
    std::cerr << " mV\n";

    double delay = pad_delay(main, pad, vdd);
    std::cerr << "pad " << delay * 1e12 << " ps after main\n";
    if (main.time.back() < timing.end || pad.time.back() < timing.end + delay)
        throw std::runtime_error("the pad circuit ended before its second stretch");
    PadStretch stretches[2] = {
        pad_stretch(main, ckp, pad, vdd, inverted, delay, timing.first, timing.swap, "first stretch"),
        pad_stretch(main, ckp, pad, vdd, inverted, delay, timing.second, timing.end, "second stretch"),
    };
    PadRun run;
    run.pad = duty::even_odd_both(stretches[0].pad, stretches[1].pad);
    run.main = duty::even_odd_both(stretches[0].main, stretches[1].main);
    run.pad_pwd = (stretches[0].high_low + stretches[1].high_low) / 2;
    run.ckp_duty = duty::duty_cycle(ckp, vdd / 2, timing.first, pad_periods - 1);
    std::cerr << "pad circuit: " << cpu_seconds() << " CPU s\n";
    return run;
}

void print_even_odd(const std::string &place, const duty::EvenOdd &even_odd)
{
    std::printf("even_odd%s_even_high_signed_ps = %.4g\n", place.c_str(), even_odd.even_high * 1e12);
    std::printf("even_odd%s_even_low_signed_ps = %.4g\n", place.c_str(), even_odd.even_low * 1e12);
    std::printf("even_odd%s_signed_ps = %.4g\n", place.c_str(), even_odd.mean * 1e12);
    std::printf("even_odd%s_ps = %.4g\n", place.c_str(), std::fabs(even_odd.mean) * 1e12);
}
}

int main(int argc, char **)
{
    try {
        Settings settings;
        settings.header = environment("SIGNOFF_HEADER");
        settings.netlist = environment("SIGNOFF_NETLIST");
        settings.run = environment("SIGNOFF_DIR");
        settings.vdd = std::stod(environment("SIGNOFF_VDD"));
        settings.root = std::filesystem::current_path().string();

        if (argc != 1)
            throw std::runtime_error("usage: duty");
        settings.input_duty = std::stod(environment("SIGNOFF_DUTY"));
        if (!(settings.input_duty > 0.2 && settings.input_duty < 0.8))
            throw std::runtime_error("SIGNOFF_DUTY outside 0.2 to 0.8");

        // the comparator's offsets, then the path from its first code, which also shapes the filter step
        duty::Spice spice(settings.run + "/duty_spice.log");
        Figures figures = characterise(spice, settings, nullptr);
        double after_offsets = cpu_seconds();
        std::cerr << "offsets " << figures.offset[0] * 1e3 << " and " << figures.offset[1] * 1e3 << " mV, " << after_offsets
                  << " CPU s\n";

        int path_number = spice.load(path_circuit(settings));
        Path path(spice, path_number, settings.vdd);
        std::map<int, Setting> settings_at;
        Shape shape[2];
        {
            Setting setting = path.hold(start_code);
            report(start_code, setting);
            settings_at[start_code] = setting;
            auto [ckp, ckn] = path.clocks();
            double from = path.boundary - (shape_periods + 0.9) * period;
            shape[0] = clock_shape(ckp, ckp, settings.vdd, from, shape_periods);
            shape[1] = clock_shape(ckn, ckp, settings.vdd, from, shape_periods);
        }
        double after_start = cpu_seconds();
        Figures filter_figures = characterise(spice, settings, shape);
        figures.filter = filter_figures.filter;
        double after_filter = cpu_seconds();
        std::cerr << "filter " << figures.filter.tau1 * 1e9 << " and " << figures.filter.tau2 * 1e9 << " ns, settling "
                  << figures.filter.settling * 1e9 << " ns, ripple " << figures.filter.ripple * 1e3 << " mV, "
                  << after_filter << " CPU s\n";

        model::Detector detector;
        detector.tau1_s = figures.filter.tau1;
        detector.tau2_s = figures.filter.tau2;
        detector.ripple_v = figures.filter.ripple;
        detector.offset_v[0] = -figures.offset[0];
        detector.offset_v[1] = figures.offset[1];
        detector.vdd = settings.vdd;
        model::Startup startup;
        startup.delay_s = 1e-6;
        path.thresholds = {figures.offset[0] - figures.filter.ripple, figures.offset[1] - figures.filter.ripple};

        // the loop's detector sees the mean of ckp less ckn, so the duty it is given is the one whose
        // (2 duty - 1) vdd is that mean
        auto duty_of = [&](int code) {
            auto found = settings_at.find(code);
            if (found == settings_at.end()) {
                found = settings_at.emplace(code, path.hold(code, true)).first;
                report(code, found->second);
            }
            return 0.5 + found->second.difference / (2 * settings.vdd);
        };
        duty::Loop loop(detector, startup, duty_of);
        duty::Search search = loop.calibrate(max_cycles);
        if (!search.done && !search.timeout)
            throw std::runtime_error("the calibration did not end");

        // the search's applied code is the midpoint of its two flips, which it may never have strobed, or one that
        // ended clear of the thresholds, which holds the whole count again
        auto applied = settings_at.find(search.applied_code);
        if (applied == settings_at.end() || applied->second.early) {
            settings_at[search.applied_code] = path.hold(search.applied_code);
            report(search.applied_code, settings_at[search.applied_code]);
        }
        double after_search = cpu_seconds();
        std::cerr << "pad circuit from the path's phase " << path.phase() * 1e12 << " ps\n";
        int pad_reruns = 0;
        double settled_seconds = 0;
        PadRun pad = pad_run(settings, search.applied_code, path.phase(), pad_reruns, settled_seconds);
        double seconds = cpu_seconds();

        std::printf("offset_mv_swap0 = %.4g\n", figures.offset[0] * 1e3);
        std::printf("offset_mv_swap1 = %.4g\n", figures.offset[1] * 1e3);
        std::printf("tau1_ns = %.4g\n", figures.filter.tau1 * 1e9);
        std::printf("tau2_ns = %.4g\n", figures.filter.tau2 * 1e9);
        std::printf("settling_ns = %.4g\n", figures.filter.settling * 1e9);
        std::printf("ripple_mv = %.4g\n", figures.filter.ripple * 1e3);
        std::printf("ripple_abs_mv = %.4g\n", std::fabs(figures.filter.ripple) * 1e3);
        std::printf("codes_simulated = %d\n", path.codes_run);
        std::printf("periods_simulated = %d\n", path.periods_run);
        int early = 0;
        for (const auto &entry : settings_at)
            early += entry.second.early ? 1 : 0;
        std::printf("codes_clear = %d\n", early);
        std::printf("flip_code_swap0 = %d\n", search.flip_code[0]);
        std::printf("flip_code_swap1 = %d\n", search.flip_code[1]);
        std::printf("applied_code = %d\n", search.applied_code);
        std::printf("cal_saturated = %d\n", search.saturated ? 1 : 0);
        std::printf("cal_timeout = %d\n", search.timeout ? 1 : 0);
        std::printf("ckp_duty_at_applied_pct = %.5g\n", pad.ckp_duty * 100);
        std::printf("ckp_high_at_applied_ps = %.5g\n", pad.ckp_duty * period * 1e12);
        std::printf("difference_at_applied_mv = %.4g\n", settings_at.at(search.applied_code).difference * 1e3);
        print_even_odd("", pad.pad);
        print_even_odd("_main", pad.main);
        std::printf("even_odd_path_signed_ps = %.4g\n", (pad.pad.mean - pad.main.mean) * 1e12);
        std::printf("pad_pwd_ps = %.4g\n", pad.pad_pwd * 1e12);
        std::printf("reruns = %d\n", figures.reruns + filter_figures.reruns + path.restarts + pad_reruns);
        std::printf("cpu_s = %.4g\n", seconds);
        std::printf("cpu_path_s = %.4g\n", double(std::clock()) / CLOCKS_PER_SEC);
        std::printf("cpu_pad_s = %.4g\n", seconds - after_search);
        std::printf("cpu_offsets_s = %.4g\n", after_offsets);
        std::printf("cpu_start_s = %.4g\n", after_start - after_offsets);
        std::printf("cpu_filter_s = %.4g\n", after_filter - after_start);
        std::printf("cpu_search_s = %.4g\n", after_search - after_filter);
        std::printf("cpu_settled_s = %.4g\n", settled_seconds);
        return search.timeout ? 1 : 0;
    } catch (const std::exception &error) {
        std::cerr << "duty: " << error.what() << '\n';
        return 1;
    }
}
