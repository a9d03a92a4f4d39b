#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace duty {

// an error that ngspice reported; clear_failure() then lets the analysis run again
struct SpiceError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// one libngspice session; circuits stay loaded for the whole run, so each keeps its mismatch draw
class Spice {
public:
    explicit Spice(const std::string &log_path);
    ~Spice();

    Spice(const Spice &) = delete;
    Spice &operator=(const Spice &) = delete;

    // loads a circuit, which becomes the current one; returns its number for select()
    int load(const std::vector<std::string> &lines);
    void select(int circuit);

    // runs a command and throws SpiceError if ngspice reports an error
    void command(const std::string &text);

    // clears a failure that ngspice reported, so that a failed analysis can be run again; throws if ngspice
    // has exited
    void clear_failure();

    // a real vector of the current plot, copied out
    std::vector<double> vector(const std::string &name) const;

    // the name of the current plot, for vectors named plot.vector
    std::string current_plot() const;

    // the last value of the named vector
    double last(const std::string &name) const;

private:
    int circuits = 0;
    std::vector<std::string> titles;
};

}
