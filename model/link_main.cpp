#include "estimate.hpp"
#include "eye.hpp"
#include "link.hpp"
#include "plant.hpp"
#include "training.hpp"
#include "waveform.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const char* usage =
    "usage: link calibrate --parameters FILE\n"
    "       link train --parameters FILE --responses FILE [--responses-18db FILE]\n"
    "       link predict --parameters FILE --responses FILE --bits FILE --ffe CODE --dcc CODE --first SECONDS\n"
    "                    [--skip BITS] [--max-latency-ui UI]\n";

constexpr double unit_interval = 400e-12;

// assumptions of the 1e-12 estimate, from the specification's stretch row
constexpr double assumed_random_jitter = 1e-12;
constexpr double assumed_noise = 0.5e-3;
constexpr double estimate_error_rate = 1e-12;

constexpr double even_odd_limit = 10e-12;
constexpr int sweep_codes = 16;
constexpr long sweep_bits = 18 * 127;
constexpr long sweep_skip = 2 * 127;
constexpr long long_bits = 800 * 127;
constexpr long calibration_cycles = 50000;

const std::vector<std::string> parameter_names = {
    "vdd_v", "input_duty", "corrector_codes", "corrector_duties", "detector_tau1_s", "detector_tau2_s",
    "detector_ripple_v", "detector_offset_swap0_v", "detector_offset_swap1_v", "startup_delay_s",
    "path_even_odd_s"};

using Options = std::map<std::string, std::string>;

Options parse_options(int argc, char** argv, const std::map<std::string, bool>& known)
{
    Options options;
    for (int i = 2; i < argc; i += 2) {
        const std::string name = argv[i];
        if (!known.count(name))
            throw std::runtime_error("'" + name + "' is not an option of " + argv[1]);
        if (options.count(name))
            throw std::runtime_error("'" + name + "' is given twice");
        if (i + 1 >= argc)
            throw std::runtime_error("'" + name + "' needs a value");
        options[name] = argv[i + 1];
    }
    for (const auto& [name, required] : known)
        if (required && !options.count(name))
            throw std::runtime_error(name + " is missing");
    return options;
}

double parse_real(const std::string& option, const std::string& text)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    const double number = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || !std::isfinite(number))
        throw std::runtime_error(option + " takes a finite number, not '" + text + "'");
    return number;
}

long parse_count(const std::string& option, const std::string& text, long most)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    const long number = std::strtol(begin, &end, 10);
    if (end == begin || *end != '\0' || number < 0 || number > most)
        throw std::runtime_error(option + " takes a whole number from 0 to " + std::to_string(most) + ", not '" +
                                    text + "'");
    return number;
}

struct Plant {
    model::Corrector corrector;
    model::Detector detector;
    model::Startup startup;
    double input_duty = 0;
    double path_even_odd = 0;
};

double single(const std::map<std::string, std::vector<double>>& parameters, const std::string& name)
{
    const auto& values = parameters.at(name);
    if (values.size() != 1)
        throw std::runtime_error("'" + name + "' takes one value");
    return values[0];
}

Plant read_plant(const std::string& path)
{
    const auto parameters = model::read_parameters(path, parameter_names);
    std::vector<int> codes;
    for (double code : parameters.at("corrector_codes")) {
        if (code != std::floor(code))
            throw std::runtime_error(path + ": a corrector code that is not whole");
        codes.push_back(static_cast<int>(code));
    }
    Plant plant{model::Corrector(codes, parameters.at("corrector_duties")), {}, {}, 0, 0};
    plant.detector.vdd = single(parameters, "vdd_v");
    plant.detector.tau1_s = single(parameters, "detector_tau1_s");
    plant.detector.tau2_s = single(parameters, "detector_tau2_s");
    plant.detector.ripple_v = single(parameters, "detector_ripple_v");
    plant.detector.offset_v[0] = single(parameters, "detector_offset_swap0_v");
    plant.detector.offset_v[1] = single(parameters, "detector_offset_swap1_v");
    plant.detector.check();

    // a negative delay stands for a bias_ok that never rises
    const double delay = single(parameters, "startup_delay_s");
    plant.startup.never = delay < 0;
    plant.startup.delay_s = delay < 0 ? 0 : delay;
    plant.input_duty = single(parameters, "input_duty");
    plant.path_even_odd = single(parameters, "path_even_odd_s");
    return plant;
}

model::LinkSetup link_setup(const Plant& plant, int dcc_code, int ffe_code)
{
    model::LinkSetup setup;
    setup.ui = unit_interval;
    setup.duty = plant.corrector.duty(dcc_code);
    setup.path_even_odd = plant.path_even_odd;
    setup.ffe_code = ffe_code;
    return setup;
}

model::Eye far_end_eye(const model::DriverResponses& responses, const std::vector<int>& bits,
                       const model::LinkSetup& setup, const model::EyeSetup& eye_setup)
{
    return model::measure_eye(model::far_end(responses, bits, setup), bits, eye_setup);
}

bool calibration_failed(const Plant& plant, const model::Calibration& calibration, std::string& reason)
{
    const auto& corrector = plant.corrector;
    const bool inside_span = corrector.duty(corrector.codes.front()) < 0.5 && corrector.duty(corrector.codes.back()) > 0.5;
    const bool at_end = calibration.applied_code == 0 || calibration.applied_code == 255;
    const double skew = std::fabs(model::even_odd(link_setup(plant, calibration.applied_code, 0)));
    if (!calibration.ended || calibration.timeout || calibration.bias_timeout)
        reason = "the calibration did not finish";
    else if (at_end && inside_span)
        reason = "the search ended on an end code with the input inside the corrector's span";
    else if (skew > even_odd_limit)
        reason = "the even-odd UI difference at the applied code exceeds 10 ps";
    return !reason.empty();
}

void print_calibration(const model::Calibration& calibration)
{
    std::printf("cal_ended = %d\n", calibration.ended);
    std::printf("cal_done = %d\n", calibration.done);
    std::printf("cal_timeout = %d\n", calibration.timeout);
    std::printf("cal_saturated = %d\n", calibration.saturated);
    std::printf("bias_timeout = %d\n", calibration.bias_timeout);
    std::printf("cal_time_us = %.4f\n", calibration.time_s * 1e6);
    std::printf("dcc_result = %d\n", calibration.result_code);
    std::printf("dcc_code = %d\n", calibration.applied_code);
    std::printf("strobes = %zu\n", calibration.strobed_codes.size());
    std::printf("strobed codes:");
    for (int code : calibration.strobed_codes)
        std::printf(" %d", code);
    std::printf("\n");
}

int calibrate(int argc, char** argv)
{
    const auto options = parse_options(argc, argv, {{"--parameters", true}});
    const Plant plant = read_plant(options.at("--parameters"));
    model::LogicLane lane(plant.corrector, plant.detector, plant.startup);
    print_calibration(lane.calibrate(calibration_cycles));
    return 0;
}

void print_estimate(const model::DriverResponses& responses_18db, const Plant& plant, double duty)
{
    model::StatisticalSetup statistical;
    statistical.ui = unit_interval;
    statistical.duty = duty;
    statistical.path_even_odd = plant.path_even_odd;
    statistical.random_jitter = assumed_random_jitter;
    statistical.noise = assumed_noise;
    statistical.error_rate = estimate_error_rate;
    std::vector<model::StatisticalEye> estimates;
    std::vector<double> estimate_heights;
    for (int code = 0; code < sweep_codes; ++code) {
        statistical.ffe_code = code;
        estimates.push_back(model::statistical_eye(responses_18db, statistical));
        estimate_heights.push_back(estimates.back().height_mv);
    }
    const long chosen = model::largest(estimate_heights);
    const auto& estimate = estimates[chosen];
    std::printf("estimate: eye height at 1e-12 over the 18 dB line, a model estimate, not a measured rate\n");
    std::printf("assumption: %.3g ps rms random jitter on every edge, %.3g mV rms noise at the far end\n",
                assumed_random_jitter * 1e12, assumed_noise * 1e3);
    std::printf("assumption: statistical eye, the intersymbol interference of independent equiprobable bits by "
                "convolution of the linear pulse response, then Gaussian tails at %.3f sigma\n",
                model::tail_quantile(estimate_error_rate));
    std::printf("assumption: every bit boundary carries an edge on both taps for the jitter, de-emphasis code "
                "with the largest estimate\n");
    std::printf("eye_height_1e12_mv = %.3f\n", estimate.height_mv);
    std::printf("rj_ps = %.3f\n", assumed_random_jitter * 1e12);
    std::printf("noise_mv = %.3f\n", assumed_noise * 1e3);
    std::printf("estimate_ffe_code = %ld\n", chosen);
    std::printf("estimate_worst_case_isi_height_mv = %.3f\n", estimate.worst_case_height_mv);
    std::printf("estimate_sigma_mv = %.4f\n", estimate.sigma_mv);
    std::printf("estimate_phase_ui = %.4f\n", estimate.phase_ui);
}

int train(int argc, char** argv)
{
    const auto options =
        parse_options(argc, argv, {{"--parameters", true}, {"--responses", true}, {"--responses-18db", false}});
    const Plant plant = read_plant(options.at("--parameters"));
    const auto responses = model::read_responses(options.at("--responses"));
    int failures = 0;

    // duty calibration on the logic
    model::LogicLane lane(plant.corrector, plant.detector, plant.startup);
    const auto calibration = lane.calibrate(calibration_cycles);
    print_calibration(calibration);
    const int dcc_code = calibration.applied_code;
    const auto at_code = link_setup(plant, dcc_code, 0);
    std::printf("input_duty_pct = %.4f\n", 100 * plant.input_duty);
    std::printf("model_duty_pct = %.4f\n", 100 * at_code.duty);
    std::printf("model_even_odd_ps = %.4f\n", std::fabs(model::even_odd(at_code)) * 1e12);
    std::printf("model_even_odd_signed_ps = %.4f\n", model::even_odd(at_code) * 1e12);
    std::string reason;
    if (calibration_failed(plant, calibration, reason)) {
        ++failures;
        std::printf("training failure: %s\n", reason.c_str());
    }

    // de-emphasis sweep on the logic's PRBS
    model::EyeSetup eye_setup;
    eye_setup.ui = unit_interval;
    eye_setup.skip = sweep_skip;
    const auto sweep = lane.prbs_bits(sweep_bits);
    std::vector<double> heights;
    for (int code = 0; code < sweep_codes; ++code) {
        const auto eye = far_end_eye(responses, sweep, link_setup(plant, dcc_code, code), eye_setup);
        heights.push_back(eye.height_mv);
        std::printf("sweep_code_%d_eye_height_mv = %.3f\n", code, eye.height_mv);
    }
    const long best = model::largest(heights);
    const int ffe_code = lane.set_ffe(best);
    std::printf("ffe_code = %d\n", ffe_code);
    if (ffe_code >= sweep_codes || heights[ffe_code] < heights[best]) {
        ++failures;
        std::printf("training failure: the segment selects carry a code whose eye is not the largest of the sweep\n");
    }

    // the chosen codes over a long PRBS
    const auto bits = lane.prbs_bits(long_bits);
    const std::clock_t started = std::clock();
    const auto eye = far_end_eye(responses, bits, link_setup(plant, dcc_code, ffe_code), eye_setup);
    const double cpu_s = static_cast<double>(std::clock() - started) / CLOCKS_PER_SEC;
    std::printf("eye_height_mv = %.3f\n", eye.height_mv);
    std::printf("eye_width_ui = %.4f\n", eye.width_ui);
    std::printf("bit_errors = %ld\n", eye.bit_errors);
    std::printf("bits_compared = %ld\n", eye.bits_compared);
    std::printf("bits_per_cpu_s = %.0f\n", bits.size() / std::max(cpu_s, 1e-3));

    // 1e-12 estimate over the 18 dB line, where its responses are given
    if (options.count("--responses-18db"))
        print_estimate(model::read_responses(options.at("--responses-18db")), plant, at_code.duty);
    std::printf("trainings = 2\n");
    std::printf("training_failures = %d\n", failures);
    return 0;
}

int predict(int argc, char** argv)
{
    const auto options =
        parse_options(argc, argv,
                      {{"--parameters", true}, {"--responses", true}, {"--bits", true}, {"--ffe", true},
                       {"--dcc", true}, {"--first", true}, {"--skip", false}, {"--max-latency-ui", false}});
    const Plant plant = read_plant(options.at("--parameters"));
    const auto responses = model::read_responses(options.at("--responses"));
    const auto bits = model::read_bits(options.at("--bits"));
    const int ffe_code = parse_count("--ffe", options.at("--ffe"), responses.units);
    const int dcc_code = parse_count("--dcc", options.at("--dcc"), 255);

    model::EyeSetup eye_setup;
    eye_setup.ui = unit_interval;
    eye_setup.first = parse_real("--first", options.at("--first"));
    if (options.count("--skip"))
        eye_setup.skip = parse_count("--skip", options.at("--skip"), 1000000);
    if (options.count("--max-latency-ui"))
        eye_setup.max_latency_ui = parse_count("--max-latency-ui", options.at("--max-latency-ui"), 1000);

    auto setup = link_setup(plant, dcc_code, ffe_code);
    setup.first = eye_setup.first;
    setup.tail = (eye_setup.max_latency_ui + 2) * unit_interval;
    const auto eye = far_end_eye(responses, bits, setup, eye_setup);
    std::printf("eye_height_mv = %.3f\n", eye.height_mv);
    std::printf("eye_width_ui = %.4f\n", eye.width_ui);
    std::printf("bit_errors = %ld\n", eye.bit_errors);
    std::printf("bits_compared = %ld\n", eye.bits_compared);
    std::printf("latency_ui = %.4f\n", eye.latency_ui);
    std::printf("model_duty_pct = %.4f\n", 100 * setup.duty);
    return 0;
}

}

int main(int argc, char** argv)
{
    const std::string command = argc >= 2 ? argv[1] : "";
    try {
        int status = 2;
        if (command == "calibrate")
            status = calibrate(argc, argv);
        else if (command == "train")
            status = train(argc, argv);
        else if (command == "predict")
            status = predict(argc, argv);
        else {
            std::fprintf(stderr, "%s", usage);
            return 2;
        }
        return std::fflush(stdout) == 0 ? status : 1;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "link: %s\n", error.what());
        return 1;
    }
}
