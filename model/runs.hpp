// Model runs
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "analysis.hpp"
#include "loop.hpp"
#include "params.hpp"

namespace pll {

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

void print_figure(std::ostream& out, const std::string& name, double value, int decimals);
void say(std::ostream& out, const std::string& text);

// strict number parsing for the command line
double parse_number(const std::string& text, const std::string& name);
int parse_whole(const std::string& text, const std::string& name);
int parse_ratio(const std::string& text);

struct Relock {
    bool locked = false;
    double relock = 0.0;
    int code_changes = 0;
    double ring_min_hz = 0.0;
    double vctrl_min = 0.0;
    double return_time = 0.0;
};

// the worse of two relocks: a miss wins over any time, then the longer time and the more code changes
Relock worse(const Relock& a, const Relock& b);

struct StepRow {
    double time;
    double error;
    double vctrl;
};

// fixed codes, controller bypassed, first reference edge at Tref/2
std::vector<StepRow> step_response(const Parameters& p, int ratio, int band, int trim, double vctrl0, double error0,
                                   double stop);

int run_loopgain(const Parameters& p, const std::vector<std::string>& args, std::ostream& out);
int run_step(const Parameters& p, const std::vector<std::string>& args, std::ostream& out);
// random jitter estimate through the closed loop, and the phase noise of each source
int run_noise(const Parameters& p, const std::vector<std::string>& args, std::ostream& out);

constexpr double noise_low_hz = 10e3;
constexpr double noise_high_hz = 20e6;

// runs with the Verilated controller
int run_cold(const Parameters& p, const std::vector<std::string>& args, std::ostream& out);
int run_dropout(const Parameters& p, const std::vector<std::string>& args, std::ostream& out);
int run_dropout_low(const Parameters& p, const std::vector<std::string>& args, std::ostream& out);
// cold start and dropout, one row a reference edge into a file
int run_trace(const Parameters& p, const std::vector<std::string>& args, std::ostream& out);
int run_logic(const Parameters& p, const std::vector<std::string>& args, std::ostream& out);

}  // namespace pll
