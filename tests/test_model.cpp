#include "estimate.hpp"
#include "eye.hpp"
#include "link.hpp"
#include "tally.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

using tally::check;
using tally::check_fails;
using tally::check_near;
using tally::guarded;

constexpr double ui = 400e-12;

// a linear ramp from 0 at time 0 to final after length, on a 5 ps grid from -50 ps to 1 ns
model::EdgeResponse ramp(double final, double length)
{
    model::EdgeResponse response;
    response.start = -50e-12;
    response.step = 5e-12;
    for (int i = 0; i <= 210; ++i) {
        const double t = response.start + i * response.step;
        response.value.push_back(t <= 0 ? 0 : t >= length ? final : final * t / length);
    }
    return response;
}

// units of step each, main edges over main_length and post edges over post_length
model::DriverResponses ramps(int units, double step, double main_length, double post_length)
{
    model::DriverResponses responses;
    responses.units = units;
    responses.main_low = -0.5 * step;
    responses.post_low = 0.5 * step;
    responses.main_rise = ramp(step, main_length);
    responses.main_fall = ramp(-step, main_length);
    responses.post_rise = ramp(-step, post_length);
    responses.post_fall = ramp(step, post_length);
    return responses;
}

void write_responses(const std::string& path, const model::DriverResponses& responses)
{
    std::ofstream file(path);
    file << "units " << responses.units << "\nmain_low_v " << responses.main_low << "\npost_low_v "
         << responses.post_low << "\ntime main_rise main_fall post_rise post_fall\n";
    file.precision(12);
    for (size_t i = 0; i < responses.main_rise.value.size(); ++i)
        file << responses.main_rise.start + i * responses.main_rise.step << ' ' << responses.main_rise.value[i] << ' '
             << responses.main_fall.value[i] << ' ' << responses.post_rise.value[i] << ' '
             << responses.post_fall.value[i] << '\n';
}

int run(const std::string& command, const std::string& scratch, std::string& output)
{
    return tally::run_command(command, scratch + "model_output.txt", "/dev/null", output);
}

std::map<std::string, double> figures(const std::string& output)
{
    std::map<std::string, double> found;
    std::istringstream lines(output);
    for (std::string line; std::getline(lines, line);) {
        const auto equals = line.find(" = ");
        if (equals != std::string::npos)
            found[line.substr(0, equals)] = std::stod(line.substr(equals + 3));
    }
    return found;
}

}

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::printf("usage: test_model CASES SCRATCH LINK\n0 passed, 1 failed\n");
        return 1;
    }
    const std::string cases = std::string(argv[1]) + "/";
    const std::string scratch = std::string(argv[2]) + "/";
    const std::string link = argv[3];

    guarded("edge response", [&] {
        const auto response = ramp(0.1, 100e-12);
        check_near(response.at(-60e-12), 0, 1e-15, "edge response is zero before its start");
        check_near(response.at(25e-12), 0.025, 1e-12, "edge response between samples");
        check_near(response.at(2e-9), 0.1, 1e-15, "edge response held after its end");
    });

    // four units, one on the post-cursor: V = -0.1 V with every bit low, main edges 0.3 V over 100 ps,
    // post edges 0.1 V over 200 ps and inverted
    guarded("single edges superposed", [&] {
        const auto responses = ramps(4, 0.1, 100e-12, 200e-12);
        model::LinkSetup setup;
        setup.ffe_code = 1;
        const auto wave = model::far_end(responses, {0, 1, 1, 0, 0, 0}, setup);
        check_near(wave.at(-100e-12), -0.10, 1e-9, "level with every bit low");
        check_near(wave.at(450e-12), 0.05, 1e-9, "main rise half way");
        check_near(wave.at(600e-12), 0.20, 1e-9, "main rise done");
        check_near(wave.at(900e-12), 0.15, 1e-9, "post copy starts one bit later, inverted, half way");
        check_near(wave.at(1300e-12), -0.20, 1e-9, "main fall done, post copy still on");
        check_near(wave.at(1700e-12), -0.15, 1e-9, "post copy ends half way");
        check_near(wave.at(2100e-12), -0.10, 1e-9, "back to the level with every bit low");
    });

    // ckp at 45%: even bits last 440 ps and odd bits 360 ps, and post follows main's next edge, not main plus one ui
    guarded("post edge at main's next edge", [&] {
        model::LinkSetup setup;
        setup.duty = 0.45;
        check_near(model::bit_start(1, setup), 440e-12, 1e-18, "an even bit lasts 2 (1 - duty) ui");
        check_near(model::bit_start(2, setup), 800e-12, 1e-18, "a bit pair lasts two ui");
        check_near(model::bit_start(3, setup), 1240e-12, 1e-18, "an odd bit lasts 2 duty ui");
        check_near(model::even_odd(setup), 80e-12, 1e-18, "even less odd at 45%");
        setup.duty = 0.55;
        check_near(model::even_odd(setup), -80e-12, 1e-18, "even less odd at 55%");
        setup.duty = 0.45;
        setup.path_even_odd = 10e-12;
        check_near(model::bit_start(1, setup), 445e-12, 1e-18, "the path's even-odd lengthens even bits");
        check_near(model::even_odd(setup), 90e-12, 1e-18, "the path's even-odd adds");

        setup.path_even_odd = 0;
        setup.ffe_code = 1;
        const auto wave = model::far_end(ramps(4, 0.1, 10e-12, 10e-12), {0, 1, 0, 0, 0}, setup);
        check_near(wave.at(430e-12), -0.10, 1e-9, "main still low before the odd bit's start");
        check_near(wave.at(455e-12), 0.20, 1e-9, "main high from the odd bit's start");
        check_near(wave.at(820e-12), -0.20, 1e-9, "post copy of the odd bit from main's next edge");
        check_near(wave.at(1230e-12), -0.20, 1e-9, "post copy held for the even bit after it");
        check_near(wave.at(1255e-12), -0.10, 1e-9, "post copy ends at the next odd start");
    });

    guarded("gaussian tail", [&] {
        check_near(model::gaussian_tail(0), 0.5, 1e-15, "tail at 0");
        check_near(model::gaussian_tail(1), 0.15865525393145707, 1e-12, "tail at 1 sigma");
        check_near(model::gaussian_tail(3), 1.3498980316300957e-3, 1e-14, "tail at 3 sigma");
        check_near(model::gaussian_tail(7) / 1.279812543885835e-12, 1, 1e-9, "tail at 7 sigma");
        check_near(model::tail_quantile(1e-12), 7.034483825301132, 1e-6, "sigma at 1e-12");
        check_fails([] { model::tail_quantile(0); }, "tail probability of 0");
        check_fails([] { model::tail_quantile(0.7); }, "tail probability above a half");
    });

    // cursor 0.3 V, one post-cursor tap of -0.1 V from the inverted post, 1 mV of noise: each level lies 0.05 V
    // from its mean either way, so the 1e-12 point is one half of the gaussian tail from the inner one
    guarded("statistical eye", [&] {
        model::StatisticalSetup setup;
        setup.ffe_code = 1;
        setup.random_jitter = 0;
        setup.noise = 1e-3;
        const auto eye = model::statistical_eye(ramps(4, 0.1, 10e-12, 10e-12), setup);
        const double expected = 1e3 * (0.2 - 2 * setup.noise * model::tail_quantile(2e-12));
        check_near(eye.height_mv, expected, 0.02, "eye height at 1e-12 with one tap");
        check_near(eye.worst_case_height_mv, 200, 0.01, "worst case eye with one tap");
        check_near(eye.sigma_mv, 1, 1e-9, "noise alone on a flat eye");

        setup.ffe_code = 0;
        setup.random_jitter = 1e-12;
        const auto flat = model::statistical_eye(ramps(4, 0.1, 10e-12, 10e-12), setup);
        check_near(flat.height_mv, 1e3 * (0.4 - 2 * setup.noise * model::tail_quantile(1e-12)), 0.02,
                   "eye height at 1e-12 with no tap");
        check_fails([] {
            model::StatisticalSetup bad;
            bad.noise = 0;
            model::statistical_eye(ramps(4, 0.1, 10e-12, 10e-12), bad);
        }, "no noise");
    });

    guarded("largest of a sweep", [&] {
        check(model::largest({9, 3, 1}) == 0, "largest first");
        check(model::largest({1, 3, 9}) == 2, "largest last");
        check(model::largest({2, 7, 7, 1}) == 1, "first of equals");
        check(model::largest({-5, -2, -9}) == 1, "largest of negative heights");
        check_fails([] { model::largest({}); }, "empty sweep");
        check_fails([] { model::largest({1, std::numeric_limits<double>::quiet_NaN()}); }, "sweep with a nan");
    });

    guarded("prbs7", [&] {
        const auto bits = model::prbs7(254);
        long ones = 0;
        bool periodic = true;
        for (long k = 0; k < 127; ++k) {
            ones += bits[k];
            periodic = periodic && bits[k] == bits[k + 127];
        }
        check(ones == 64 && periodic, "prbs7 has period 127 with 64 ones");
    });

    guarded("far end refuses", [&] {
        const auto responses = ramps(4, 0.1, 10e-12, 10e-12);
        model::LinkSetup setup;
        check_fails([&] { model::far_end(responses, {}, setup); }, "no bits");
        check_fails([&] { model::far_end(responses, {0, 2}, setup); }, "a bit of 2");
        setup.ffe_code = 5;
        check_fails([&] { model::far_end(responses, {0, 1}, setup); }, "an ffe code above the units");
        setup.ffe_code = 0;
        setup.duty = 0.2;
        check_fails([&] { model::far_end(responses, {0, 1}, setup); }, "a duty that leaves no odd bit");
    });

    guarded("inputs that must fail", [&] {
        for (const char* name : {"model_responses_garbled.txt", "model_responses_no_header.txt",
                                 "model_responses_missing_level.txt", "model_responses_uneven_step.txt",
                                 "model_responses_short_row.txt", "model_responses_unbalanced.txt",
                                 "model_responses_time_back.txt", "model_responses_empty.txt", "no_such_file.txt"})
            check_fails([&] { model::read_responses(cases + name); }, std::string("responses ") + name);

        const std::vector<std::string> names = {"vdd_v", "input_duty", "corrector_codes", "corrector_duties",
                                                "detector_tau1_s", "detector_tau2_s", "detector_ripple_v",
                                                "detector_offset_swap0_v", "detector_offset_swap1_v",
                                                "startup_delay_s", "path_even_odd_s"};
        for (const char* name : {"model_parameters_missing.txt", "model_parameters_unknown.txt",
                                 "model_parameters_garbled.txt", "model_parameters_twice.txt", "no_such_file.txt"})
            check_fails([&] { model::read_parameters(cases + name, names); }, std::string("parameters ") + name);
        check(model::read_parameters(cases + "model_parameters_good.txt", names).at("corrector_duties").size() == 2,
              "good parameters read");
    });

    // the link program on ideal edges: 31 units of 10 mV steps give a 310 mV eye at code 0
    guarded("link program", [&] {
        const std::string responses = scratch + "model_ideal_responses.txt";
        write_responses(responses, ramps(31, 0.01, 10e-12, 10e-12));
        std::ofstream(scratch + "model_bits.txt") << "0110100111010001011001110100110101\n";
        const std::string good = cases + "model_parameters_good.txt";
        const std::string predict = link + " predict --parameters " + good + " --responses " + responses +
                                    " --bits " + scratch + "model_bits.txt --ffe 0 --dcc 128 --first 0";
        std::string output;
        check(run(predict, scratch, output) == 0, "predict on ideal edges runs");
        auto found = figures(output);
        check_near(found["eye_height_mv"], 310, 0.01, "predicted eye on ideal edges");
        check(found.count("bit_errors") && found["bit_errors"] == 0, "no bit errors on ideal edges");

        check(run(predict + " --ffe 3", scratch, output) != 0 && output.empty(), "ffe given twice fails");
        check(run(link + " predict --parameters " + good + " --responses " + cases + "model_responses_garbled.txt" +
                      " --bits " + scratch + "model_bits.txt --ffe 0 --dcc 128 --first 0",
                  scratch, output) != 0 && output.empty(),
              "predict with garbled responses fails");
        check(run(link + " predict --parameters " + good + " --responses " + responses + " --bits " + cases +
                      "bits_stray_character.txt --ffe 0 --dcc 128 --first 0",
                  scratch, output) != 0 && output.empty(),
              "predict with garbled bits fails");
        check(run(link + " predict --parameters " + cases + "model_parameters_falling_duty.txt --responses " +
                      responses + " --bits " + scratch + "model_bits.txt --ffe 0 --dcc 128 --first 0",
                  scratch, output) != 0 && output.empty(),
              "a corrector whose duty falls with code fails");
        check(run(link + " predict --parameters " + good + " --responses " + responses, scratch, output) != 0,
              "predict without bits fails");
        check(run(link + " estimate", scratch, output) == 2, "an unknown command fails");
    });

    guarded("training on the logic", [&] {
        const std::string responses = scratch + "model_ideal_responses.txt";
        std::string output;
        const auto train = [&](const std::string& parameters, std::map<std::string, double>& found) {
            const int status = run(link + " train --parameters " + cases + parameters + " --responses " + responses +
                                       " --responses-18db " + responses,
                                   scratch, output);
            found = figures(output);
            return status;
        };
        std::map<std::string, double> found;
        check(train("model_parameters_good.txt", found) == 0, "training runs");
        check(found["cal_done"] == 1 && found["training_failures"] == 0, "a good calibration is no failure");
        check(found["dcc_code"] >= 126 && found["dcc_code"] <= 129, "a linear corrector trains to mid-scale");
        check(found.count("ffe_code") && found["ffe_code"] == 0, "ideal edges need no de-emphasis");
        check(found["rj_ps"] == 1 && found["noise_mv"] == 0.5, "the estimate prints its assumptions");

        check(run(link + " train --parameters " + cases + "model_parameters_good.txt --responses " + responses,
                  scratch, output) == 0,
              "training without the 18 dB responses runs");
        const auto alone = figures(output);
        check(alone.count("training_failures") && alone.at("dcc_code") == found["dcc_code"] &&
                  !alone.count("eye_height_1e12_mv") && output.find("estimate") == std::string::npos,
              "training without the 18 dB responses makes no estimate and the same codes");

        check(train("model_parameters_no_bias.txt", found) == 0, "training without bias_ok runs");
        check(found["bias_timeout"] == 1 && found["training_failures"] == 1, "a bias time-out is a failure");

        check(train("model_parameters_skewed_path.txt", found) == 0, "training with a skewed path runs");
        check(found["training_failures"] == 1, "an even-odd above 10 ps is a failure");

        // offsets that hold the comparator's output in both orders drive both searches to code 0
        check(train("model_parameters_offset.txt", found) == 0, "training with a stuck comparator runs");
        check(found["dcc_code"] == 0 && found["training_failures"] == 1 &&
                  output.find("ended on an end code with the input inside") != std::string::npos,
              "an end code with the input inside the corrector's span is a failure");
    });

    return tally::summary();
}
