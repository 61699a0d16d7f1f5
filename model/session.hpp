// Powered loop with the controller
#pragma once

#include <functional>
#include <memory>
#include <string>

#include "analysis.hpp"
#include "loop.hpp"
#include "params.hpp"

namespace pll {

// register addresses of pll_ctrl
constexpr unsigned register_ratio = 0x0;
constexpr unsigned register_command = 0x1;
constexpr unsigned register_gain = 0x2;
constexpr unsigned register_status = 0x3;
constexpr unsigned register_band = 0x5;
constexpr unsigned register_trim = 0x6;

constexpr double por_release = 0.1e-6;

struct LockResult {
    bool locked = false;
    double instant = 0.0;  // later of the phase lock and the last rise of the lock flag
    LockJudgement judgement;
    double vlock = 0.0;    // mean vctrl over the last 20 reference edges
};

// loop with the Verilated controller, por_n released and the ratio written
std::unique_ptr<Loop> powered_loop(const Parameters& p, int ratio, int reset_values = 0, unsigned seed = 1);

// run until the lock flag is up and the phase has held lock, or until limit
LockResult run_to_lock(Loop& loop, double from, double limit);

// judge lock on the edges so far, from start
LockResult judge_run(const Loop& loop, double start);

// controller outputs at a time, and the first time from after at which a condition holds
ControllerOutputs outputs_at(const Loop& loop, double time);
double first_time(const Loop& loop, double after, const std::function<bool(const ControllerOutputs&)>& condition);

double first_rise_of(const Loop& loop, bool ControllerOutputs::*signal, double after);
double last_rise_of(const Loop& loop, bool ControllerOutputs::*signal, double after);
int code_changes(const Loop& loop, double after, unsigned band, unsigned trim);
unsigned ratio_code(int ratio);

}  // namespace pll
