#include "eye.hpp"
#include "waveform.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <stdexcept>
#include <string>

namespace {

const char* usage =
    "usage: lane_measure --wave FILE --bits FILE --ui SECONDS --first SECONDS --skip BITS [--max-latency-ui UI]\n";

double parse_real(const std::string& option, const std::string& text)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    const double number = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || !std::isfinite(number))
        throw std::runtime_error(option + " takes a finite number, not '" + text + "'");
    return number;
}

long parse_count(const std::string& option, const std::string& text)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    const long number = std::strtol(begin, &end, 10);
    if (end == begin || *end != '\0' || number < 0)
        throw std::runtime_error(option + " takes a whole number of at least 0, not '" + text + "'");
    return number;
}

}

int main(int argc, char** argv)
{
    const std::map<std::string, bool> known = {
        {"--wave", true}, {"--bits", true}, {"--ui", true}, {"--first", true}, {"--skip", true},
        {"--max-latency-ui", false}};
    std::map<std::string, std::string> options;
    for (int i = 1; i < argc; i += 2) {
        const std::string name = argv[i];
        const char* problem = !known.count(name) ? "is not an option"
                              : options.count(name) ? "is given twice"
                              : i + 1 >= argc       ? "needs a value"
                                                    : nullptr;
        if (problem) {
            std::fprintf(stderr, "lane_measure: '%s' %s\n%s", name.c_str(), problem, usage);
            return 2;
        }
        options[name] = argv[i + 1];
    }
    for (const auto& [name, required] : known)
        if (required && !options.count(name)) {
            std::fprintf(stderr, "lane_measure: %s is missing\n%s", name.c_str(), usage);
            return 2;
        }

    try {
        model::EyeSetup setup;
        setup.ui = parse_real("--ui", options["--ui"]);
        setup.first = parse_real("--first", options["--first"]);
        setup.skip = parse_count("--skip", options["--skip"]);
        if (options.count("--max-latency-ui"))
            setup.max_latency_ui = parse_count("--max-latency-ui", options["--max-latency-ui"]);

        const auto wave = model::read_waveform(options["--wave"]);
        const auto bits = model::read_bits(options["--bits"]);
        const auto eye = model::measure_eye(wave, bits, setup);

        std::printf("bit_errors = %ld\n", eye.bit_errors);
        std::printf("bits_compared = %ld\n", eye.bits_compared);
        std::printf("eye_height_mv = %.3f\n", eye.height_mv);
        std::printf("eye_width_ui = %.5f\n", eye.width_ui);
        std::printf("latency_ui = %.5f\n", eye.latency_ui);
        std::printf("crossing_phase_ui = %.5f\n", eye.crossing_phase_ui);
        return std::fflush(stdout) == 0 ? 0 : 1;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "lane_measure: %s\n", error.what());
        return 1;
    }
}
