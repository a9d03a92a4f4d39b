#include "eye.hpp"
#include "tally.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <tuple>
#include <utility>
#include <vector>

namespace {

using tally::check;
using tally::check_near;
using tally::guarded;

// the readers refuse with std::runtime_error, and any other exception is a fault
template <typename Action>
void check_fails(Action action, const std::string& name)
{
    tally::check_fails<std::runtime_error>(action, name);
}

constexpr double two_pi = 6.283185307179586;
constexpr double ui = 400e-12;
constexpr double first = 1.3e-9;
constexpr long skip = 10;

// far end of a synthetic lane: nrz levels with a first-order tail, linear edges centred on the bit boundaries
struct FarEnd {
    double amplitude = 0.1;
    double offset = 0.01;
    double rise = 80e-12;
    double fall = 120e-12;
    double tail_up = 0;
    double tail_down = 0;
    double latency_ui = 7.3;
};

std::vector<int> prbs7(long count, long rotation = 0)
{
    std::vector<int> bits;
    unsigned state = 0x7f;
    for (long i = 0; i < count + rotation; ++i) {
        const unsigned bit = ((state >> 6) ^ (state >> 5)) & 1;
        state = ((state << 1) | bit) & 0x7f;
        if (i >= rotation)
            bits.push_back(bit);
    }
    return bits;
}

long longest_run_start(const std::vector<int>& bits, int value)
{
    long best_start = -1;
    long best_length = 0;
    long length = 0;
    for (long k = 0; k < static_cast<long>(bits.size()); ++k) {
        length = bits[k] == value ? length + 1 : 0;
        if (length > best_length) {
            best_length = length;
            best_start = k - length + 1;
        }
    }
    return best_start;
}

// each ui the level moves to its target but for tail times the distance left
std::vector<double> far_end_levels(const std::vector<int>& bits, const FarEnd& far)
{
    std::vector<double> levels;
    double level = far.offset - far.amplitude;
    for (int bit : bits) {
        const double target = far.offset + (bit ? far.amplitude : -far.amplitude);
        const double tail = target > level ? far.tail_up : far.tail_down;
        level = target + tail * (level - target);
        levels.push_back(level);
    }
    return levels;
}

double level_before(const std::vector<double>& levels, long k, const FarEnd& far)
{
    return k > 0 ? levels[k - 1] : far.offset - far.amplitude;
}

double edge_time(double before, double after, const FarEnd& far)
{
    return after > before ? far.rise : far.fall;
}

double boundary_time(long k, const FarEnd& far)
{
    return first + (k + far.latency_ui) * ui;
}

double far_end_value(double t, const std::vector<double>& levels, const FarEnd& far)
{
    const long n = levels.size();
    const double position = (t - first) / ui - far.latency_ui;
    const long boundary = std::lround(position);
    if (boundary >= 0 && boundary < n) {
        const double before = level_before(levels, boundary, far);
        const double after = levels[boundary];
        const double edge = edge_time(before, after, far);
        const double start = boundary_time(boundary, far) - edge / 2;
        if (t > start && t < start + edge)
            return before + (after - before) * (t - start) / edge;
    }
    const long bit = std::floor(position);
    return bit < 0 ? far.offset - far.amplitude : levels[std::min(bit, n - 1)];
}

// every edge corner, and irregular steps of 5 to 25 ps between them as ngspice would take
model::Waveform far_end_waveform(const std::vector<double>& levels, const FarEnd& far, double end)
{
    std::vector<std::pair<double, bool>> points;
    for (long k = 0; k < static_cast<long>(levels.size()); ++k) {
        const double before = level_before(levels, k, far);
        const double edge = edge_time(before, levels[k], far);
        for (double corner : {boundary_time(k, far) - edge / 2, boundary_time(k, far) + edge / 2})
            if (corner > 0 && corner < end)
                points.push_back({corner, true});
    }
    std::uint64_t state = 12345;
    for (double t = 0; t < end;) {
        points.push_back({t, false});
        state = state * 6364136223846793005ULL + 1442695040888963407ULL;
        t += 5e-12 + 20e-12 * static_cast<double>(state >> 11) / 9007199254740992.0;
    }
    points.push_back({end, true});
    std::sort(points.begin(), points.end());

    std::vector<std::pair<double, bool>> kept;
    for (const auto& point : points) {
        if (kept.empty() || point.first > kept.back().first + 1e-15)
            kept.push_back(point);
        else if (point.second)
            kept.back() = point;
    }
    model::Waveform wave;
    for (const auto& point : kept) {
        wave.time.push_back(point.first);
        wave.value.push_back(far_end_value(point.first, levels, far));
    }
    return wave;
}

model::Waveform negated(model::Waveform wave)
{
    for (double& v : wave.value)
        v = -v;
    return wave;
}

// as ngspice's wrdata writes it; with a header, a second vector follows as a second column pair
void write_wrdata(const std::string& path, const model::Waveform& wave, bool header = false)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (header)
        std::fprintf(file, " time            v(farp)-v(farn) time            v(padp)        \n");
    for (size_t i = 0; i < wave.time.size(); ++i) {
        std::fprintf(file, " %.12e  %.12e ", wave.time[i], wave.value[i]);
        if (header)
            std::fprintf(file, " %.12e  %.12e ", wave.time[i], 0.6 - 3 * wave.value[i]);
        std::fprintf(file, "\n");
    }
    std::fclose(file);
}

void write_bits(const std::string& path, const std::vector<int>& bits)
{
    std::ofstream file(path);
    for (size_t k = 0; k < bits.size(); ++k)
        file << bits[k] << ((k + 1) % 32 == 0 ? "\n" : "");
    file << "\n";
}

double fraction(double x)
{
    return x - std::floor(x);
}

// the answer from the levels alone: the samples lie on the flat part of each bit, and each crossing
// lies on its edge where the straight line between two levels meets zero
model::Eye expected_eye(const std::vector<int>& sent, const std::vector<double>& levels, const FarEnd& far,
                        double end)
{
    const long n = sent.size();
    auto last_covered = [&](double centre) {
        return std::min(n - 1, static_cast<long>(std::floor((end - first) / ui - centre)));
    };

    std::vector<double> phases;
    for (long k = skip + 1; k <= last_covered(far.latency_ui + 0.5); ++k) {
        const double before = levels[k - 1];
        const double after = levels[k];
        if ((before > 0) == (after > 0))
            continue;
        const double offset = (before / (before - after) - 0.5) * edge_time(before, after, far);
        phases.push_back(fraction((boundary_time(k, far) + offset - first) / ui));
    }
    double sine = 0;
    double cosine = 0;
    for (double phase : phases) {
        sine += std::sin(two_pi * phase);
        cosine += std::cos(two_pi * phase);
    }

    model::Eye eye;
    eye.crossing_phase_ui = fraction(std::atan2(sine, cosine) / two_pi);
    eye.latency_ui = std::round(far.latency_ui - eye.crossing_phase_ui) + eye.crossing_phase_ui;

    double early = 0.5;
    double late = -0.5;
    for (double phase : phases) {
        const double offset = phase - eye.crossing_phase_ui - std::round(phase - eye.crossing_phase_ui);
        early = std::min(early, offset);
        late = std::max(late, offset);
    }
    const double spread_width = 1 - (late - early);

    double lowest_one = 1e9;
    double highest_zero = -1e9;
    for (long k = skip; k <= last_covered(eye.latency_ui + 0.5); ++k) {
        if (sent[k])
            lowest_one = std::min(lowest_one, levels[k]);
        else
            highest_zero = std::max(highest_zero, levels[k]);
        eye.bit_errors += (levels[k] > 0) != (sent[k] == 1);
        ++eye.bits_compared;
    }
    eye.height_mv = 1e3 * (lowest_one - highest_zero);

    // a bit on the wrong side at the centre leaves no opening at zero volts
    eye.width_ui = eye.bit_errors ? 0 : spread_width;
    return eye;
}

model::EyeSetup lane_setup()
{
    model::EyeSetup setup;
    setup.ui = ui;
    setup.first = first;
    setup.skip = skip;
    return setup;
}

void check_eye(const model::Eye& measured, const model::Eye& expected, const std::string& name)
{
    check(measured.bit_errors == expected.bit_errors,
          name + " bit errors " + std::to_string(measured.bit_errors) + " against " +
              std::to_string(expected.bit_errors));
    check(measured.bits_compared == expected.bits_compared,
          name + " bits compared " + std::to_string(measured.bits_compared) + " against " +
              std::to_string(expected.bits_compared));
    check_near(measured.height_mv, expected.height_mv, 1e-6, name + " eye height");
    check_near(measured.width_ui, expected.width_ui, 1e-6, name + " eye width");
    check_near(measured.latency_ui, expected.latency_ui, 1e-6, name + " latency");
    check_near(measured.crossing_phase_ui, expected.crossing_phase_ui, 1e-6, name + " crossing phase");
}

model::Eye measure_through_file(const std::string& path, const model::Waveform& wave, const std::vector<int>& bits)
{
    write_wrdata(path, wave);
    return model::measure_eye(model::read_waveform(path), bits, lane_setup());
}

int run(const std::string& command, const std::string& scratch, std::string& output)
{
    return tally::run_command(command, scratch + "command.out", scratch + "command.err", output);
}

}

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::fprintf(stderr, "usage: test_eye CASES SCRATCH LANE_MEASURE\n");
        return 2;
    }
    const std::string cases = std::string(argv[1]) + "/";
    const std::string scratch = std::string(argv[2]) + "/";
    const std::string lane_measure = argv[3];

    // clean nrz: 200 mv, rise 80 ps and fall 120 ps, 10 mv offset, crossings at -4 and +6 ps
    const auto bits = prbs7(300);
    const long n = bits.size();
    const double end = first + (n + 2) * ui;
    const FarEnd clean;
    const auto clean_levels = far_end_levels(bits, clean);
    const auto clean_wave = far_end_waveform(clean_levels, clean, end);
    write_wrdata(scratch + "clean.txt", clean_wave);
    write_wrdata(scratch + "clean_pairs.txt", clean_wave, true);
    write_wrdata(scratch + "inverted.txt", negated(clean_wave));
    write_bits(scratch + "bits.txt", bits);

    guarded("clean", [&] {
        const auto eye = model::measure_eye(model::read_waveform(scratch + "clean.txt"), bits, lane_setup());
        check_eye(eye, expected_eye(bits, clean_levels, clean, end), "clean");
        check(eye.bit_errors == 0, "clean has no error");
        check(eye.bits_compared == n - 5 - skip, "clean compares the covered bits after the skipped ones");
        check_near(eye.height_mv, 200, 1e-6, "clean eye height is twice the amplitude");
        check_near(eye.width_ui, 1 - 10e-12 / ui, 1e-6, "clean eye width is one ui less the offset's spread");
        check_near(eye.latency_ui, 7.3 + 1e-12 / ui, 5e-4, "clean latency is the delay plus the mean crossing");
        check_near(eye.crossing_phase_ui, 0.3 + 1e-12 / ui, 5e-4, "clean crossing phase");

        const auto pairs = model::measure_eye(model::read_waveform(scratch + "clean_pairs.txt"), bits, lane_setup());
        check_eye(pairs, eye, "ngspice header and two vectors");
    });

    // crossings fold across the ui's end
    guarded("whole latency", [&] {
        FarEnd whole = clean;
        whole.latency_ui = 12;
        const auto wave = far_end_waveform(clean_levels, whole, end);
        const auto eye = measure_through_file(scratch + "whole.txt", wave, bits);
        check_eye(eye, expected_eye(bits, clean_levels, whole, end), "whole latency");
        check_near(eye.width_ui, 1 - 10e-12 / ui, 1e-6, "whole latency eye width");
        check_near(eye.latency_ui, 12 + 1e-12 / ui, 5e-4, "whole latency");
        check_near(eye.crossing_phase_ui, 1e-12 / ui, 5e-4, "whole latency crossing phase");
    });

    // first-order tail, unequal for rising and falling moves, in both orders
    guarded("isi", [&] {
        long rotation = 0;
        for (auto trial = prbs7(127); rotation < 127; trial = prbs7(127, ++rotation)) {
            const long ones = longest_run_start(trial, 1);
            const long zeros = longest_run_start(trial, 0);
            if (std::min(ones, zeros) >= 20 && std::max(ones, zeros) <= 90)
                break;
        }
        check(rotation < 127, "isi sequence with its longest runs inside the compared bits");
        const auto forward = prbs7(127, rotation);
        const auto backward = std::vector<int>(forward.rbegin(), forward.rend());
        const double isi_end = first + (127 + 2) * ui;
        FarEnd slow_rise;
        slow_rise.offset = 0;
        slow_rise.tail_up = 0.25;
        slow_rise.tail_down = 0.1;
        FarEnd slow_fall = slow_rise;
        std::swap(slow_fall.tail_up, slow_fall.tail_down);

        std::vector<bool> worst_one_first;
        for (const auto& [name, isi_bits, far] : {std::make_tuple("isi forward", forward, slow_rise),
                                                  std::make_tuple("isi backward", backward, slow_rise),
                                                  std::make_tuple("isi slow fall", forward, slow_fall)}) {
            const auto levels = far_end_levels(isi_bits, far);
            const auto eye =
                measure_through_file(scratch + "isi.txt", far_end_waveform(levels, far, isi_end), isi_bits);
            check_eye(eye, expected_eye(isi_bits, levels, far, isi_end), name);
            check(eye.bit_errors == 0, std::string(name) + " has no error");
            check_near(eye.height_mv, 200 - 200 * (far.tail_up + far.tail_down), 0.1,
                       std::string(name) + " eye height is the swing less both tails");
            check(eye.width_ui < 0.96, std::string(name) + " eye is narrower than without tail");

            long worst_one = -1;
            long worst_zero = -1;
            for (long k = skip; k < 120; ++k) {
                if (isi_bits[k] && (worst_one < 0 || levels[k] < levels[worst_one]))
                    worst_one = k;
                if (!isi_bits[k] && (worst_zero < 0 || levels[k] > levels[worst_zero]))
                    worst_zero = k;
            }
            worst_one_first.push_back(worst_one < worst_zero);
        }
        check(worst_one_first[0] != worst_one_first[1], "isi orders put the worst one and zero first in turn");
    });

    guarded("flipped bit", [&] {
        auto line_bits = bits;
        line_bits[150] ^= 1;
        const auto levels = far_end_levels(line_bits, clean);
        const auto eye = measure_through_file(scratch + "flipped.txt", far_end_waveform(levels, clean, end), bits);
        check_eye(eye, expected_eye(bits, levels, clean, end), "flipped bit");
        check(eye.bit_errors == 1, "flipped bit is one error");
        check_near(eye.height_mv, 0, 1e-6, "flipped bit closes the eye to zero");
    });

    // the tail leaves the first bit after a run on the wrong side
    guarded("closed eye", [&] {
        FarEnd closed;
        closed.offset = 0;
        closed.tail_up = 0.6;
        closed.tail_down = 0.6;
        const auto levels = far_end_levels(bits, closed);
        const auto eye = measure_through_file(scratch + "closed.txt", far_end_waveform(levels, closed, end), bits);
        check_eye(eye, expected_eye(bits, levels, closed, end), "closed eye");
        check(eye.bit_errors > 0, "closed eye has errors");
        check(eye.width_ui == 0, "closed eye has no width");
        check(eye.height_mv < -20 && eye.height_mv > 200 * (1 - 2 * 0.6),
              "closed eye height is negative, above the fully settled limit");
    });

    guarded("inverted polarity", [&] {
        const auto eye = model::measure_eye(model::read_waveform(scratch + "inverted.txt"), bits, lane_setup());
        check(eye.bit_errors > 0.4 * eye.bits_compared && eye.bit_errors < 0.6 * eye.bits_compared,
              "inverted polarity gives errors on about half the bits, as any other wrong alignment");
        check(eye.height_mv < 0, "inverted polarity gives a closed eye");
    });

    guarded("files", [&] {
        for (const char* name : {"missing.txt", "wave_empty.txt", "wave_garbled_row.txt", "wave_non_increasing.txt",
                                 "wave_non_finite.txt", "wave_foreign_header.txt"})
            check_fails([&] { model::read_waveform(cases + name); }, std::string("waveform ") + name);
        for (const char* name : {"missing.txt", "wave_empty.txt", "bits_stray_character.txt"})
            check_fails([&] { model::read_bits(cases + name); }, std::string("bits ") + name);
        check_fails([&] { model::measure_eye(model::read_waveform(cases + "wave_short.txt"), bits, lane_setup()); },
                    "waveform with fewer rows than the bits need");
        auto skip_all = lane_setup();
        skip_all.skip = n;
        check_fails([&] { model::measure_eye(clean_wave, bits, skip_all); }, "skipping every bit");
        auto late = lane_setup();
        late.max_latency_ui = n;
        check_fails([&] { model::measure_eye(clean_wave, bits, late); }, "latency search longer than the waveform");

        const auto header_wave = model::read_waveform(cases + "wave_ngspice_header.txt");
        check(header_wave.time.size() == 4 && header_wave.value[2] == 5e-2 && header_wave.time[3] == 4e-11,
              "ngspice header read, first column pair kept");
        check_near(header_wave.at(17.5e-12), -0.09 + 0.14 * 0.5, 1e-15, "linear between irregular rows");
    });

    guarded("command", [&] {
        const auto eye = model::measure_eye(clean_wave, bits, lane_setup());
        const std::string arguments = " --bits " + scratch + "bits.txt --ui 400e-12 --first 1.3e-9 --skip 10";
        std::string output;
        check(run(lane_measure + " --wave " + scratch + "clean.txt" + arguments, scratch, output) == 0,
              "command measures");
        char expected[512];
        std::snprintf(expected, sizeof expected,
                      "bit_errors = 0\nbits_compared = %ld\neye_height_mv = %.3f\neye_width_ui = %.5f\n"
                      "latency_ui = %.5f\ncrossing_phase_ui = %.5f\n",
                      eye.bits_compared, eye.height_mv, eye.width_ui, eye.latency_ui, eye.crossing_phase_ui);
        check(output == expected, "command prints the six figures only:\n" + output);
        check(run(lane_measure + " --wave " + scratch + "inverted.txt" + arguments, scratch, output) == 0,
              "command measures a waveform with errors");

        for (const char* name : {"missing.txt", "wave_empty.txt", "wave_garbled_row.txt", "wave_non_increasing.txt"})
            check(run(lane_measure + " --wave " + cases + name + arguments, scratch, output) != 0 && output.empty(),
                  std::string("command fails on ") + name);
        const std::string clean_wave_file = " --wave " + scratch + "clean.txt";
        check(run(lane_measure + clean_wave_file + " --bits " + cases +
                      "bits_stray_character.txt --ui 400e-12 --first 1.3e-9 --skip 10",
                  scratch, output) != 0 && output.empty(),
              "command fails on a stray character in the bits");
        check(run(lane_measure + clean_wave_file + " --bits " + scratch + "bits.txt --ui 400e-12 --first 1.3e-9",
                  scratch, output) != 0 && output.empty(),
              "command fails without --skip");
    });

    return tally::summary();
}
