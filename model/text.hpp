#pragma once

#include <cmath>
#include <cstdlib>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace model {

inline std::runtime_error failure(const std::string& path, long line, const std::string& what)
{
    return std::runtime_error(path + " line " + std::to_string(line) + ": " + what);
}

inline std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> tokens;
    for (std::string token; stream >> token;)
        tokens.push_back(token);
    return tokens;
}

// the whole token, or false
inline bool parse_number(const std::string& token, double& number)
{
    const char* begin = token.c_str();
    char* end = nullptr;
    number = std::strtod(begin, &end);
    return end != begin && *end == '\0';
}

inline bool parse_finite(const std::string& token, double& number)
{
    return parse_number(token, number) && std::isfinite(number);
}

}
