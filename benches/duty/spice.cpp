#include "spice.hpp"

#include <ngspice/sharedspice.h>

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <stdexcept>

namespace duty {

namespace {

std::ofstream log_file;
bool failed = false;
bool exited = false;
std::string failure;
std::string last_line;

bool is_error(const std::string &line)
{
    return line.find("Error") != std::string::npos || line.find("error:") != std::string::npos ||
           line.find("aborted") != std::string::npos || line.find("Timestep too small") != std::string::npos;
}

int on_output(char *text, int, void *)
{
    std::string line = text ? text : "";
    log_file << line << '\n';
    last_line = line;
    if (is_error(line) && !failed) {
        failed = true;
        failure = line;
    }
    return 0;
}

int on_status(char *, int, void *) { return 0; }

int on_exit(int status, NG_BOOL, NG_BOOL, int, void *)
{
    exited = true;
    if (!failed) {
        failed = true;
        failure = "ngspice exited with status " + std::to_string(status);
    }
    return 0;
}

void check(const std::string &what)
{
    log_file.flush();
    if (failed || exited)
        throw SpiceError("ngspice failed at " + what + ": " + failure);
}

}

Spice::Spice(const std::string &log_path)
{
    log_file.open(log_path);
    if (!log_file)
        throw std::runtime_error("cannot write " + log_path);
    if (ngSpice_Init(on_output, on_status, on_exit, nullptr, nullptr, nullptr, nullptr) != 0)
        throw std::runtime_error("ngSpice_Init failed");
    check("start-up");

    // the shared library reads no .spiceinit here, so the run's own one is sent line by line
    const char *folder = std::getenv("SPICE_USERINIT_DIR");
    if (!folder || !*folder)
        throw std::runtime_error("SPICE_USERINIT_DIR is not set, so the kit's device models cannot be loaded");
    std::ifstream init(std::string(folder) + "/.spiceinit");
    if (!init)
        throw std::runtime_error(std::string("cannot read ") + folder + "/.spiceinit");
    std::string line;
    while (std::getline(init, line))
        if (line.find_first_not_of(" \t\r") != std::string::npos && line[line.find_first_not_of(" \t")] != '*')
            command(line);
    command("set num_threads=1");
}

Spice::~Spice() { log_file.flush(); }

int Spice::load(const std::vector<std::string> &lines)
{
    std::vector<std::string> copies(lines);
    std::vector<char *> pointers;
    for (auto &line : copies)
        pointers.push_back(line.data());
    pointers.push_back(nullptr);
    ngSpice_Circ(pointers.data());
    check("loading circuit " + std::to_string(circuits + 1));
    titles.push_back(lines.empty() ? "" : lines.front());
    return ++circuits;
}

void Spice::select(int circuit)
{
    if (circuit < 1 || circuit > circuits)
        throw std::logic_error("no circuit " + std::to_string(circuit));
    // setcirc counts from the circuit loaded last, and prints the title of the one it selects
    command("setcirc " + std::to_string(circuits - circuit + 1));
    if (last_line.find(titles[circuit - 1]) == std::string::npos)
        throw std::runtime_error("setcirc selected another circuit than " + titles[circuit - 1]);
}

void Spice::command(const std::string &text)
{
    std::string copy(text);
    log_file << "> " << text << '\n';
    if (ngSpice_Command(copy.data()) != 0 && !failed) {
        failed = true;
        failure = "command refused: " + text;
    }
    check(text);
}

void Spice::clear_failure()
{
    if (exited)
        throw std::runtime_error("ngspice has exited: " + failure);
    log_file << "> (failure cleared: " << failure << ")\n";
    failed = false;
    failure.clear();
}

std::vector<double> Spice::vector(const std::string &name) const
{
    std::string copy(name);
    pvector_info info = ngGet_Vec_Info(copy.data());
    if (!info || !info->v_realdata || info->v_length < 1)
        throw std::runtime_error("no vector " + name);
    return std::vector<double>(info->v_realdata, info->v_realdata + info->v_length);
}

std::string Spice::current_plot() const
{
    const char *name = ngSpice_CurPlot();
    if (!name)
        throw std::runtime_error("no current plot");
    return name;
}

double Spice::last(const std::string &name) const { return vector(name).back(); }

}
